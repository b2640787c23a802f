* headroom probe: drains forced from OUT, which peaks at 1.4 us
VDD vdd 0 1.8
VREF vref 0 0.6
VOUT out 0 pwl(0 0.6 1u 0.6 1.4u 1.0 3u 0.9)
VIN in 0 0.9
VB vb 0 0.9
VOFF off 0 0
XPROBE vdd 0 in out vb off probe_block
