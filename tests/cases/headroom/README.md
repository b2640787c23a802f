# Headroom test inputs

`netlist.spice` holds a probe block with a sink, a load, a MOS capacitor and a device whose gate is held at 0 V on its own net, and `probe.spice` places it between sources that force every drain from OUT. OUT sits on VREF at 0.6 V, rises to 1.0 V at 1.4 us and falls to 0.9 V at 3 us. It also holds the sensor, leakage, reset and trim sources that the deck alters for its later states, each on its own load, so every transient of the probe replays the same OUT and the calibration reads 0.4 V, which is 75 fF and trim code 7. `fake_kit.spice` stands in for the kit with default BSIM4 devices under the kit's subcircuit names, so ngspice runs the probe in a fraction of a second.

`idle.txt`, `peak.txt`, `leak.txt` and `reset.txt` are written by hand in the layout that `wrdata` gives with `wr_singlescale` and `wr_vecnames`, for the same four devices. The idle and reset tables are operating points, and the other two are transients. Their margins (|vds| - |vdsat|) are these.

| Device | Idle (mV) | Peak, 1.5 us (mV) | Peak with leakage, 1.6 us (mV) | RST high (mV) | Counted |
|---|---|---|---|---|---|
| xprobe.xsink | 250 | 90 | 140 | 200 | yes |
| xprobe.xload | 120 | 310 | 70 | 100 | yes |
| xprobe.xcap | -50 | -50 | -50 | -50 | no, drain and source on one net |
| xprobe.xoff | -30 | -30 | -30 | -30 | no, 3 pA at most |

The peak table also holds a row before the pulse with OUT above its peak, and a row after the peak where the sink has 10 mV. The leakage table has the same two traps, with the sink at 10 mV before the pulse and the load at 10 mV after the peak. None of them may be taken, so the right answer is 70 mV, the load at the peak with leakage. The sink is the worst at the plain peak and the load in the other three states, so a state read from the wrong table shows.

`extracted.spice` is written the way an extraction comes out: numbered devices, continuation lines, comments, parasitic capacitors, passives and nested cells.
