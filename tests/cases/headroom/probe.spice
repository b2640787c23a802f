* headroom probe: drains forced from OUT, which peaks at 1.4 us
VDD vdd 0 1.8
VREF vref 0 0.6
VOUT out 0 pwl(0 0.6 1u 0.6 1.4u 1.0 3u 0.9)
VIN in 0 0.9
VB vb 0 0.9
VOFF off 0 0
XPROBE vdd 0 in out vb off probe_block
* sources that the later states alter, each on a load of its own
ISENSOR sense 0 pulse(0 6u 1u 1n 1n 9n 1)
RSENSE sense 0 1k
ILEAK leak 0 0
RLEAK leak 0 1k
VDRIVERST drive_rst 0 1.8
VDRIVETRIM0 drive_trim0 0 1.8
VDRIVETRIM1 drive_trim1 0 1.8
VDRIVETRIM2 drive_trim2 0 0
