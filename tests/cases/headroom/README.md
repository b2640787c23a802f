# Headroom test inputs

`netlist.spice` holds a probe block with a sink, a load, a MOS capacitor and a device whose gate is held at 0 V on its own net, and `probe.spice` places it between sources that force every drain from OUT. OUT sits on VREF at 0.6 V, rises to 1.0 V at 1.4 us and falls to 0.9 V at 3 us. `fake_kit.spice` stands in for the kit with default BSIM4 devices under the kit's subcircuit names, so ngspice runs the probe in a fraction of a second.

`idle.txt` and `peak.txt` are written by hand in the layout that `wrdata` gives with `wr_singlescale` and `wr_vecnames`, for the same four devices. Their margins (|vds| - |vdsat|) are these.

| Device | Idle (mV) | Peak, 1.5 us (mV) | Counted |
|---|---|---|---|
| xprobe.xsink | 250 | 90 | yes |
| xprobe.xload | 120 | 310 | yes |
| xprobe.xcap | -50 | -50 | no, drain and source on one net |
| xprobe.xoff | -30 | -30 | no, 3 pA at most |

The peak table also holds a row before the pulse with OUT above its peak, and a row after the peak where the sink has 10 mV. Neither may be taken, so the right answer is 90 mV, the sink at the peak.

`extracted.spice` is written the way an extraction comes out: numbered devices, continuation lines, comments, parasitic capacitors, passives and nested cells.
