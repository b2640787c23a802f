* kahu_pins: pin drivers in normal operation, test mode off, trim code 4

VDRIVETEST drive_test_en 0 {vdd}
VDRIVEINJ0 drive_inj0 0 {vdd}
VDRIVEINJ1 drive_inj1 0 {vdd}
VDRIVEINJ2 drive_inj2 0 {vdd}
VDRIVETRIM0 drive_trim0 0 {vdd}
VDRIVETRIM1 drive_trim1 0 {vdd}
VDRIVETRIM2 drive_trim2 0 0
VDRIVERST drive_rst 0 {vdd}
VDRIVEATB drive_atb_en 0 {vdd}
