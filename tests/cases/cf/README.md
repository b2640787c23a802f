# Feedback capacitor bench inputs

These cells stand in for the drawn `kahu_cf` when `tests/test_cf_bench.py` runs `benches/cf.sp` in plain ngspice. The test sets every plate's value and the kit's two MIM parameters with `.param` lines, so each case knows its answer before the run.

| File | Contents |
|---|---|
| `ideal_cell.spice` | one ideal capacitor from IN to each bottom plate (OUT, B0, B1, B2) |
| `missing_plate.spice` | the same without the B1 plate, which the bench must refuse |
