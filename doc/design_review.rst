Design review
=============

The plan was reviewed before any design work, and the first transistor cut was then run as a review would run it. Findings 1 to 10 come from the review of the plan, 11 to 23 from the review of the first cut, and 24 to 27 from a second reading of the revised plan. Each came with a failing case. The table keeps the case, its severity, the fix taken and the test or run that now covers it. Rows and benches are those of ``signoff run signoff/kahu.toml`` and of the drawn cells' own configurations, which CI runs whole.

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
