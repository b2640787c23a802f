* stage1 bench stand-in with the signal source under another name
VDRIVE drive 0 dc 0 ac 1
CSIGNAL drive inp {cin}
RIN inp ref {rin}
VREF ref 0 0.3
EAMP out ref inp ref {gain}
