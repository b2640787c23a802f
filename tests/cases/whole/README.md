# Whole-bench test inputs

`vectors.txt` and `schedule.txt` are a made-up run of the whole bench in the layout that its deck writes (`wrdata` with `wr_singlescale`, `wr_vecnames` and `numdgt=15`, and `print` for the schedule). They are written by `python3 make_cases.py` in this folder, which holds the waveforms as breakpoint lists. The schedule is that of the deck: 100 ns clock, first plate edge at 229 us, 30 us between codes, peak read 5 clocks after the edge, sensor pulse 20 us after it, `done` at 443.1 us.

Every read falls on a plateau 0.2 us wide, with other levels on either side (2 mV above the baseline before it, 4 mV above the peak before it, 3 mV below after it), so a read at the wrong edge or time gets another value. The injected and sensor steps and their errors are these.

| Code | Sensor step (mV) | Injected step | Error (%) |
|---|---|---|---|
| 1 | 42.5 | sensor × 1.005 | 0.5 |
| 2 | 85.0 | sensor × 0.990 | -1.0 |
| 3 | 127.5 | sensor × 1.0025 | 0.25 |
| 4 | 170.0 | sensor × 1.020 | 2.0 |
| 5 | 212.5 | sensor × 0.975 | -2.5 |
| 6 | 255.0 | sensor × 1.015 | 1.5 |
| 7 | 297.5 | sensor × 0.9925 | -0.75 |

The worst code is code 5 at 2.5 %, whose error is negative, so a pick by signed value would give code 4 instead. OUT sits at 295 mV on a plateau from 24.9 to 25.0 us, which holds the rise of `start_seen` at 24.975 us but not its fall, and at 298.2 mV from 4.9 to 5.1 us after `done` rises. The exit step is therefore +3.2 mV. OUT reads 10 mV above the baseline when `done` rises and 2 mV below it at the end of the run.

The tests derive their garbled inputs from copies of these two files.
