* stage1 bench stand-in whose output sits at the supply, as a latched loop would
VSIG drive 0 dc 0 ac 1
CSIGNAL drive inp {cin}
RIN inp ref {rin}
VREF ref 0 0.3
VRAIL rail 0 1.8
EAMP out rail inp ref {gain}
