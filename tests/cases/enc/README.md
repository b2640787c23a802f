# ENC test inputs

The files in `probe/` were written by ngspice 45 running `probe.sp` in that folder (`ngspice -b probe.sp`). The probe is a 26 Mohm resistor, split into two 52 Mohm halves (one at the top level and one in a subcircuit), across 0.2 pF and driven by a unit AC current. Its ENC has a closed form, and its output files have exactly the layout that the noise bench writes.

The files in `variants/` come from `variants.sp`, the same circuit written in ways that the reader must refuse (a transfer on another grid, a transfer written as a magnitude, contributions without a header) or accept (contributions with a scale column before every vector).

The files in `bad/` are copies of the probe outputs with one fault each, written by `python3 make_bad.py`. Rerun it after the probe outputs change.

The files in `groups/` are a made-up amplifier for the split by device group: `cells.spice` holds a kahu_stage1 written the way an extraction writes it (numbered devices, drain and source swapped on some, a dummy and a parasitic capacitor) and small stand-ins for the other blocks, and `run.sp` places them two levels down. Every device's group is listed in `tests/test_enc.py`.
