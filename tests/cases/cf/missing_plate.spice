* kahu_cf stand-in with the 20 fF trim plate left out
.subckt kahu_cf IN OUT B0 B1 B2
CMAIN IN OUT {plate_main}
CB0 IN B0 {plate_b0}
CB2 IN B2 {plate_b2}
.ends kahu_cf
