* kahu_cf stand-in: one ideal capacitor a plate, values from the test's .param lines
.subckt kahu_cf IN OUT B0 B1 B2
CMAIN IN OUT {plate_main}
CB0 IN B0 {plate_b0}
CB1 IN B1 {plate_b1}
CB2 IN B2 {plate_b2}
.ends kahu_cf
