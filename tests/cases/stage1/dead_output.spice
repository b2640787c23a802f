* stage1 bench stand-in whose output is held by a source, so no signal reaches it
VSIG drive 0 dc 0 ac 1
CSIGNAL drive inp {cin}
RIN inp ref {rin}
VREF ref 0 0.3
EAMP amp ref inp ref {gain}
VOUT out 0 0.3
