Design review
=============

The plan was reviewed before any design work, and the first transistor cut was then run as a review would run it. Findings 1 to 10 come from the review of the plan, 11 to 23 from the review of the first cut, 24 to 27 from a second reading of the revised plan, 28 to 40 from a review of the signed-off design and 41 to 45 from a reading of the plan that came out of it. Each came with a failing case. The table keeps the case, its severity, the fix taken and the test or run that now covers it. Rows and benches are those of ``signoff run signoff/kahu.toml`` and of the drawn cells' own configurations, which CI runs whole.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - IN on the stage-1 input whose gain to the stage-1 output is negative. With stage 2 inverting and the follower not, the loop around Cf is positive, a 30 fC pulse drives OUT down and OUT latches at a rail at power-up.
     - serious
     - IN drives the stage-1 input that faces the mirror diode, whose gain to the stage-1 output is positive.
     - ``pulse`` fails its run unless the first operating point has OUT within 5 mV of VREF, and its gain is positive only if OUT steps up; ``loop``
   * - 2
     - ``sample`` late in a 1 us HOLD tick, 3 to 4 us after the plate edge. Mf drains 5 mV/us, so code 1 reads about 30 % low.
     - serious
     - ``sample`` one clock before the edge and ``PEAK`` clocks after it; the tester takes the difference.
     - ``whole`` (``function_typical``, ``function``); the ``sequencer`` bench checks every strobe clock by clock at the product defaults (``sequencer_bench``)
   * - 3
     - One MIM spread used for every plate size, while the kit's Ca(w+dw)(l+dw) spreads a 10 fF unit by -18.4 % and +21.2 %.
     - serious
     - C_unit(corner) from the kit's expression at the drawn 2.09 um unit; trim covering both cap corners (since finding 21 Cf is built from the same unit).
     - ``inject`` and ``whole`` at every corner; ``pulse`` prints the chosen trim code
   * - 4
     - Mf's droop before the peak depends on amplitude, so one 30 fC reference reads code 1 about 2 % low.
     - serious
     - Each code is compared with a sensor pulse of its own charge, read at the same delay.
     - ``inject``, ``injection_mismatch``, ``whole``
   * - 5
     - ENC from ``.noise`` magnitudes alone reads 27 % low for an ideal integrator.
     - serious
     - The shaped signal comes from the complex transfer of an ``.ac`` run at the same operating point.
     - ``tests/test_enc.py`` (ideal integrator peak q/(C e), white noise in closed form, magnitude-only transfer refused, bad files); ``noise``
   * - 6
     - ENC budget missing the folding sources' flicker and the Rf Cf pole; slow_hot reached 454 e.
     - serious
     - Current sources with at least 250 um2 of gate at gm/Id near 5, budget through the real transfer.
     - ``noise`` at every corner, split by block and device in its post log
   * - 7
     - Poles at 45 MHz leave 49 degrees at fast_cold with no sensor and the test bus on.
     - serious
     - Every other pole well above the crossover, Miller zero in the left half-plane at every corner, bus resistance at least 5/gm of the follower.
     - ``loop`` at 0 and 10 pF with the bus off and on (``phase_margin``)
   * - 8
     - Start-up from IN at 0 V with OUT at a rail rests on Mf alone, 250 to 650 us against the 500 us row.
     - serious
     - RST closes a switch from IN to OUT during power-on reset.
     - ``startup``; one run without RST in ``doc/failures.md``
   * - 9
     - The 100 ohm VREF source alone gives 82 to 98 e if it reaches one input only.
     - minor
     - The sensor returns to VREF, so the reference's noise is common to both inputs.
     - ``noise`` (bench sources in the split, 10 e at typical)
   * - 10
     - CI time near its aim once the flow and DRC/LVS are added.
     - minor
     - Mismatch samples at typical only; measured bench times recorded.
     - CI log and the README's table
   * - 11
     - 10 mV of 100 kHz ripple on VDD gives 65 mV peak to peak at OUT. The pair's n-well on VDD moves the tail by 0.13 V/V through body effect, and the pair's gate capacitance couples that into IN (3.1 to 3.6 V/V at 100 kHz).
     - serious
     - The input pair sits in its own n-well tied to its tail. The tail has a cascode, because its channel-length modulation still moved the tail node with VDD. Every PMOS line is referred to VDD and every NMOS line to VSS.
     - project row ``supply_rejection`` (``supply``, at most 0.1 V/V from 10 kHz to 1 MHz); fault ``input_well_on_vdd`` (``lvs`` of kahu_stage1)
   * - 12
     - Stage-1 PMOS cascodes in triode at every corner, their gate line from a weak lvt diode that does not track. Its sink in triode at the slow corners, folding sinks at 45 mV at fast_hot, loop gain down to 93 dB.
     - serious
     - VBPC comes from a replica of the top source and the PMOS cascode at their own current density, VBNC from a long diode of the sinks' type. The sinks run at a lower Vov (422/8) so that the folding nodes sit between the sinks' and the pair's saturation, and the PMOS cascodes are wider (120/0.5).
     - project row ``headroom`` (``headroom``, least V_DS - V_DS,sat idle and at the 60 fC peak, at least 50 mV)
   * - 13
     - The feed gives the replica 7.9 to 11.0 nA, so Isat runs from 0.77 to 1.07 nA. A replica cut to five legs doubles Isat and passes every row.
     - serious
     - The 10 nA feed is three 10:1 steps, each ten equal units onto one at the same current density. Isat is printed from the decay after the 30 fC pulse.
     - project row ``isat`` (``pulse``); row ``feedback_isat`` of kahu_feedback; fault ``replica_one_leg``
   * - 14
     - Mismatch of Mf's single unit spreads Isat by 7.4 % sigma.
     - serious
     - Mf and every replica leg are the same stack of four 1/4 units, with Mf in the middle of the ten legs in the drawn cell.
     - project row ``isat_mismatch`` (``pulse``, eight fixed-seed samples at typical)
   * - 15
     - The pending entry for the replica fault said that leak or pulse catches it, which neither does.
     - serious
     - The fault is planted in the drawn cell and its schematic alike and aimed at ``feedback_isat``.
     - fault ``replica_one_leg`` in ``signoff/kahu_feedback.toml``
   * - 16
     - Test-mode entry drives OUT to 0.07 V for 16 to 20 us, and leaving it without RST gives a +300 mV false event.
     - serious
     - The sequencer's ``amp_reset`` at entry and exit.
     - project row ``test_exit`` (``whole``, OUT 5 us after ``done`` against the settled OUT before ``start``); the ``sequencer`` bench checks ``amp_reset`` at entry and exit and ``done`` after the release (``sequencer_bench``)
   * - 17
     - A gate strap dropped at one end of the input pair cannot be caught, because the other strap joins every finger and a capacitance-only extraction shows nothing.
     - serious
     - The layout fault is the pair's n-well tap drawn to VDD in place of the tail.
     - fault ``input_well_on_vdd`` (``lvs`` of kahu_stage1)
   * - 18
     - The measurement code inside the decks has no tests.
     - serious
     - Every figure that a deck computes gets known-answer tests.
     - the decks write their vectors and the post scripts under ``benches/`` compute the figures in ``kahu/``; pytest cases for every bench (``feedback``, ``cf``, ``stage1`` and the trim search run their deck blocks in ngspice)
   * - 19
     - The phase margin is read from one folded phase value, and conditional stability is never looked at.
     - serious
     - The loop bench fails when the phase passes -180 degrees above 0 dB, and prints a gain margin.
     - ``loop`` reads the margin at the 0 dB crossings, reads 0 when the phase passes -180 degrees anywhere above 0 dB, names each passage and the nearest approach in its log, and prints ``gain_margin_db``; pytest cases with the fault's curve and a conditionally stable loop
   * - 20
     - ``VLOOP`` in ``kahu_csa`` is an ideal source between the follower and OUT.
     - serious
     - ``kahu_amplifier`` keeps the follower output and OUT as two ports, which ``kahu_csa`` joins. The loop bench opens that join and puts Tian's probe in it.
     - ``loop`` (``phase_margin``, ``phase_margin_reset``)
   * - 21
     - Both cap-high corners choose trim code 0 with nothing to spare.
     - minor
     - Cf is built from the 2.09 um injection unit, 16 units for the main plate and 1, 2 and 4 for the trim bits, so code 4 is exactly 20 units. Cap high trims to code 0 and cap low to code 7, with room for about 25 fF of IN-to-OUT wiring before the gain row. On the extracted core ``pulse`` gives 5.07 mV/fC at slow_cold and 5.21 mV/fC at fast_hot (``signoff sim signoff/kahu.toml pulse --samples 0`` at each corner).
     - ``pulse`` prints ``trim_code`` at every corner; ``cf_error``; ``inject`` prints ``step_error_pct``
   * - 22
     - Nothing states the limits on mean input current, leakage and overload recovery.
     - minor
     - The datasheet gives them with measured curves.
     - the datasheet's "Limits in the field", measured on the extracted core by ``make datasheet`` (``python3 -m kahu.field``): largest mean input current, leakage for a 5 % gain drop and overload recovery against charge
   * - 23
     - The product defaults of the sequencer are never simulated, and the overshoot clamp is not stated.
     - minor
     - The sequencer's bench runs the product defaults around the model; the README states the clamp.
     - ``sequencer`` runs kahu_seq at the product defaults in d_cosim around the Verilog-A model (``sequencer_bench``), and the planted fault ``sequencer_last_pulse`` fails it; the clamp is stated in the README and in the ``pulse`` log whenever it acts
   * - 24
     - The trim search steps by a nominal 10 fF, but the real step is 8.2 fF at cap low and 12.2 fF at cap high.
     - minor
     - The step is scaled by the measured code-4 capacitance.
     - ``tests/test_trim_search.py`` (cases where a fixed step picks another code); ``pulse``
   * - 25
     - With the pair's well on its tail, the folding nodes must stay between about 0.33 and 0.48 V at fast_hot.
     - minor
     - Saturation margin of at least 50 mV for every device, the input pair included.
     - project row ``headroom``
   * - 26
     - The first-stage bias filters corner at 334 kHz, not 330 Hz, and the bias lines add 46 e.
     - minor
     - 1 Mohm with 27 pF on VBP and VBN puts the corner near 6 kHz. The filters are shorted while RST is high, so that the bias settles within the power-on reset.
     - ``noise`` split by block in its post log; ``startup``
   * - 27
     - Replica start-up grows with the length of Mf's unit stack, about 34 us per unit at slow_cold.
     - minor
     - Four units in series, and about 100 nA more into the replica while RST is high.
     - ``startup`` (``settle_us``); ``isat_mismatch``
   * - 28
     - The INP gates were joined by two li buses about 76 um long, fed from one end, and INN on met1. With resistance extracted the noise-equivalent gate resistance was 511 ohm on INP and 22 ohm on INN, stage-1 noise 6.18 nV/sqrt(Hz) at fast_hot and ENC 367 e at typical; a capacitance-only extraction shows none of it.
     - serious
     - Both gate nets on metal (one on a met1 bus, the other on a met2 bus, swapped at the other edge of each row), fed from trunks at both ends and drawn alike. ``make rc-check`` extracts kahu_stage1 with resistance and reads the stage-1 noise and ENC.
     - ``make rc-check`` recorded in ``doc/crossings.md``; ``stage1_noise`` in ``signoff/kahu_stage1.toml``
   * - 29
     - The folding sinks, not the input pair, set ENC (169 e white and 98 e flicker at typical against the pair's 139 e and 125 e).
     - serious
     - Stage 1 budgeted around the sinks: a 1.32 mA tail, the pair at W = 1440 um a side, sinks 830/12 at 735 uA with the Vdsat of the old L = 8 sinks, an RC filter on VBNC and a 2 Mohm VBP filter resistor with 81 pF to VDD. ``noise`` prints ENC split by device group.
     - ``noise`` (``enc``, ``enc_stretch``, project row ``enc_corners``); ``tests/test_enc.py`` (group split)
   * - 30
     - At fast_hot the pair kept 0.204 V against 0.133 V of Vdsat, fell to gm/Id 11.8, and the 10 pF rise was 172 ns. VBNC came from a diode whose voltage rose with temperature.
     - serious
     - Speed from current: G_m1 of 8.0 mS a side at fast_hot (schematic operating point). VBNC from a replica of one sink under one cascode, referred to VSS. The Miller capacitor is 4 pF with a 4 kohm nulling resistor, because at 5 pF the rise was 151.7 ns at fast_hot on the schematic and at 4.5 pF 154.5 ns on the extracted core (``doc/failures.md``).
     - ``rise_stretch``, project row ``rise_corners``; ``headroom``
   * - 31
     - Isat follows IBIAS one for one, and the specification gave IBIAS no tolerance.
     - serious
     - IBIAS is stated as 10 uA +/- 5 % in the datasheet, and Isat is held at both ends.
     - project row ``isat_ibias`` (``decay``, the pulse measurement without calibration, at 9.5 and 10.5 uA, every corner)
   * - 32
     - The overshoot figure clamped at 0 up to about 0.85 % of true overshoot, because the peak sat under the fitted tail line.
     - serious
     - Overshoot read on OUT with the charge that Mf removed added back, as a signed figure (see 45).
     - ``tests/test_pulse_bench.py`` (planted 1 % and 3 % overshoot on a ramp and a 0.65 % creep, and no overshoot); ``pulse``
   * - 33
     - ``headroom`` read idle and a 60 fC peak at code 4 only, never the specification's 0.70 V top or RST high.
     - minor
     - Two more states: 60 fC at the trimmed code with 300 pA of leakage, and RST held high.
     - ``headroom``; ``tests/test_headroom.py``
   * - 34
     - XBYPASSN had 48 kohm at slow_cold, the minimum boost switches leaked 0.21 nA into IREP at fast_hot and VBNC had no filter.
     - minor
     - lvt bypass switches on VBN and VBNC, boost switches at L = 1, a 1 Mohm RC filter on VBNC.
     - ``startup``, ``isat``, ``noise``
   * - 35
     - The drawn stage 1 coupled its folding nodes unequally to OUT (11.7 against 1.7 fF), the sink centroids were 4.6 um apart, no matched row had dummies and no closed guard surrounded the pair.
     - minor
     - Trunk lanes mirrored about OUT, sink rows ABBA and BAAB in turn (common centroid in x and y), dummies at both ends of every matched row, a closed p+ guard ring on VSS around the pair's well.
     - ``lvs`` and ``drc`` of ``signoff/kahu_stage1.toml``; the capacitance table in the layout notes
   * - 36
     - The trim plates and the main plate were not built from the injection unit, so the injection-to-Cf ratio drifted by several percent across the cap corners.
     - minor
     - Cf from 23 injection units, common centroid: 16 main units and 1, 2 and 4 trim units; code 4 is 20 units. IN runs under no routed metal.
     - ``cf_error`` (``signoff/kahu_cf.toml``), ``inject`` (``step_error_pct`` against n VTEST/(16 + TRIM))
   * - 37
     - Documents disagreed with the runs they named, merged rows hid corner worsts, and skipped checks were not written down.
     - minor
     - Every figure names its run and commit, the README gives each row's worst corner by itself, and skipped checks (antennas, density, resistance in sign-off) are stated.
     - the README and the datasheet
   * - 38
     - An integrator could not find the IN pad's budget, IBIAS and VREF requirements, a VDD noise limit, the RST hold time, the pins' data, the production trim or absolute maximum ratings.
     - minor
     - Product sections in the datasheet.
     - the datasheet
   * - 39
     - TEST_EN driven without RST moves OUT by -249 mV on entry and +296 mV on exit for tens of microseconds.
     - minor
     - The datasheet tells users to drive test mode through the sequencer or with RST around each change, from a ``pins`` run.
     - the datasheet (``datasheet-pins`` run)
   * - 40
     - The recovery after a clipped pulse train was never measured.
     - minor
     - Recovery after 60 fC every 10 us, at every corner, among the field runs.
     - the datasheet (``datasheet-recovery`` run)
   * - 41
     - A VBNC line that tracks the pair would lift the folding nodes to about 0.65 V at slow_cold and put the NMOS cascodes in triode.
     - serious
     - VBNC from a sink replica in triode under a cascode replica, referred to VSS. The folding nodes follow the sinks' own Vdsat: 0.34 V at slow_cold to 0.41 V at fast_hot (schematic operating points), about 0.1 V above Vdsat everywhere, rather than the 0.36 V +/- 20 mV that the plan asked for (``doc/failures.md``).
     - ``headroom`` (every device of stage 1, four states, six corners)
   * - 42
     - IBIAS +/- 10 % with the mismatch spread takes Isat under 0.8 nA at slow_cold; power at 11 uA reaches about 3.6 mW.
     - serious
     - IBIAS 10 uA +/- 5 %. The ``power`` figure is taken at 10.5 uA, and the bench prints the power at 10 uA and at 10.5 uA with 1.98 V beside it.
     - ``power``; project row ``isat_ibias``
   * - 43
     - A calibration charge from IBIAS as the production trim reference carries IBIAS's tolerance and the mirror chain's error against a +/- 10 % gain window.
     - serious
     - Production trim keeps the external known charge (datasheet, application circuit); the on-chip injection checks a ratio. The calibration charge belongs to the modes, which come later.
     - not built yet: the modes come after this design
   * - 44
     - A low-gain range near 1 mV/fC would put the no-sensor crossover near 60 to 65 MHz with C_c at 5 pF.
     - serious
     - C_c switched with the range, or the gain taken after the loop, with loop rows for both ranges. This concerns the modes, which come later.
     - not built yet: the modes come after this design
   * - 45
     - A reference built from Mf's droop and the finite rise explains only about 0.2 % of the 0.85 % gap, so it would still hide about 0.65 % of overshoot.
     - serious
     - OUT + (1/Cf) times the integral of Mf's own current, saved in the bench from the device on IN; overshoot is the corrected peak over the corrected value at 3 us, minus one, signed.
     - ``tests/test_pulse_bench.py``; ``pulse``

Found while building the first cut
----------------------------------

These came up in runs of the first cut and of the repaired design, outside the review tables above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With RST high and a bare switch (about 5 kohm) the feedback factor has a zero near the crossover, and the loop is unstable with and without the sensor. Release then samples a random IN.
     - serious
     - 1 Mohm of poly in series with the reset switch puts that zero at 800 kHz. A 250 kohm first cut still left 47 degrees (``doc/failures.md``).
     - project row ``phase_margin_reset``: ``loop`` with RST high at 0 and 10 pF, 55 degrees
   * - R2
     - ``settle_us`` watched OUT only, so a late or dead replica passed while RST held OUT.
     - serious
     - ``settle_us`` is the later of OUT and the replica gate within 5 mV of their operating-point values, and the run fails unless Isat from a pulse decay lies between 0.5 and 2 nA.
     - ``startup``
   * - R3
     - ``linearity`` and ``loop`` at code 4 miss the top of the real swing and the larger feedback factor of the trimmed part.
     - minor
     - Both benches calibrate with a 30 fC pulse at code 4 and then run at the chosen code, as ``pulse`` does.
     - ``linearity``, ``loop``
   * - R4
     - Read over the whole curve, the loop's phase passed -180 degrees at 4 and 8 kHz with 80 to 62 dB of loop gain (10 pF) and at 31 kHz without a sensor. The stage-2 load's gate-drain capacitance coupled the output swing into the filtered VBP line above its 6 kHz corner and closed a second, lagging path.
     - serious
     - The stage-2 load takes its gate from the reference diode, off the filtered line.
     - ``loop`` (``phase_margin``, ``phase_margin_reset``), which reads 0 if the phase passes -180 degrees above 0 dB
   * - R5
     - Every RST pulse boosted the replica, whose gate then fell back over about 10 us after the release while Mf's channel charge lifted OUT by 10 mV. ``whole`` read its baseline 5 us after the power-on release and missed it, because both reads met the same bump.
     - serious
     - The boost stops once a sense device on VREF sees the replica gate within about 60 mV of its level, so a reset in a test gets none. ``whole`` reads its baseline 40 us after the power-on release.
     - project row ``test_exit``; ``startup``; ``headroom`` (the sense leg's leakage)
