* kahu_dut: the amplifier with its follower output on OUT, as in kahu_csa

XDUT vdd_ip 0 in vref out out ibias vtest test_en inj0 inj1 inj2 trim0 trim1 trim2 rst atb_en atb kahu_amplifier
