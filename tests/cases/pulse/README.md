# Pulse test inputs

`feedback_extracted.spice` is kahu_feedback written the way Magic extracts it. Mf has three units here, and the unit on IN has its drain on IN, so its drain current leaves IN. The netlist also holds one replica leg, a dummy with drain and source on IN, and parasitic capacitors. `wrapper.spice` places it two levels down, as `kahu_dut.spice` places the amplifier.

`probe.sp` runs the lines of `benches/pulse.sp` that find and add up Mf's current, on the kahu_feedback of `cells.spice`. That one has one device with its source on IN and one with its drain on IN, and a 0 V source in series with each, so the sum can be checked against the branch currents. `fake_kit.spice` stands in for the kit with a default BSIM4 device under the kit's subcircuit name, so ngspice runs the probe in a fraction of a second.
