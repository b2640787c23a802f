* stage1 bench stand-in: a resistor's thermal noise at the input of an ideal amplifier
VSIG drive 0 dc 0 ac 1
CSIGNAL drive inp {cin}
RIN inp ref {rin}
VREF ref 0 0.3
EAMP out ref inp ref {gain}
