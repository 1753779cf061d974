Design review
=============

The findings come from six readings of the plan:

- the plan's design review (Design review, R1 to R15)
- two cases filed later from a second reading of the plan and the specification, for which nothing was simulated (Design review, Second review, S1 and S2)
- the third review, of the primitives that the OTA will use (Design review, Third review, P1 to P5)
- the fourth review, of the plan's changes after the third (Design review, Fourth review, Q1 to Q3)
- the fifth review, of the device model and the own layout checks as built (Design review, Fifth review, F1 to F6)
- the sixth review, of the schematic, its testbenches and sign-off on the schematic (Design review, Sixth review, T1 to T5)

The table holds each of them with the failing case, its severity, the fix now in the plan and the test or run that covers it. Where the part is not built yet, the step of the plan that builds it is named, and the item stays on ``signoff/pending`` until then.

High marks a case in which the planned design would miss a binding row, a missed row could pass CI, a row could never be judged, or CI could not finish within 60 minutes. Medium marks a case in which a check, a fault run or a study gives a wrong answer, or CI fails without a fault in the design. Low marks a case that touches only the plan of work.

The form of this table (the six columns, a severity of high, medium or low, no empty cell, every id from R1 to R15, S1, S2, P1 to P5, Q1 to Q3, F1 to F6 and T1 to T5, and no docutils warning) is checked by ``tests/test_design_review.py`` with ``scripts/review_table.py``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 22 7

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - state
   * - R1
     - A true offset sigma of 3.3 mV reads 2.0 mV and passes, because the sigma of absolute values is about 0.6 of the true sigma. Dividing the unity-gain output by the loop gain also made the figure about 600 times too small.
     - high
     - The ``offset`` bench prints the signed offset Vout,diff·(1+A)/A, and the row takes the sigma of the signed figures.
     - ``tests/test_ota_benches.py`` runs the ``offset`` bench at tt without mismatch with an ideal 2 mV source in series with INP and reads +2.0 mV within 5 %, in series with INN and reads −2.0 mV, and without a source reads within 0.1 mV of zero. signoff holds ``offset_sigma/schematic`` at 0.928 mV over 40 samples (CI run of commit 7dca824), and 300 samples give 0.929 mV against the Pelgrom prediction of 0.991 mV (OTA, Figures on the schematic).
     - built
   * - R2
     - The ``ac``, ``noise`` and ``offset`` benches tied the inputs to VCM (0.54 V at ss_hot). With the PMOS pair's \|VGS\| near 0.51 V the tail leaves saturation at 1.08 V, and gain, bandwidth and noise fail together at ss_hot.
     - high
     - VICM is an output of synthesis, from the headroom budget at ss_hot and at ss and -40 C, both at 1.08 V. The design point sets it to 0.41 V, with 47 mV and 2 mV left at the two corners. Every bench holds the inputs at VICM, read from ``build/ota/design.spice``, which ``python -m sg13analog.sizing.xschem_sizes`` writes from the design point and ``[spice] include`` loads. A bench that closes a DC loop feeds back the differential output alone through 1 GH (see T1).
     - ``python -m sg13analog.sizing.report`` prints the headroom budget, and ``tests/test_ota.py`` refuses a VICM just past it at each corner. The ``op``, ``ac``, ``noise``, ``offset`` and ``cmfb`` benches hold the inputs at VICM, and the ``closedloop`` bench holds its summing nodes there. signoff met gain, bandwidth and noise on the schematic at ss_hot and every other corner (Sizing, Predicted and simulated, CI run of commit 7dca824).
     - built
   * - R3
     - The planted fault deletes the ptap ring around M3 and M4, yet LVS still matches, because signoff treats ptap1 as a wire and other ties reach the substrate. LU.b can still pass with other ties within 20 um, so the fault is never caught.
     - medium
     - ``rules/guard_ring.py`` requires every transistor to lie inside a closed, contacted tap ring of its substrate type, and that ring must hold no other ring, so a local ring deleted inside a ring around the whole block is still caught. ``make rules`` runs it on every GDS in ``make check``. The fault entry uses ``command`` and ``says`` on that check.
     - ``tests/test_rules_guard_ring.py``: a closed ring passes, and a ring with a gap, a missing ring, rings of the wrong type, a ring without contacts on a side and a transistor in a ring that also holds another ring each fail; ``test_gallery_cell_without_its_ring_fails`` deletes the ring of the gallery's ``pair_nmos`` and runs the command. Step 12: the fault run on the OTA.
     - partly built
   * - R4
     - The ``cmfb`` bench broke the loop at the error amplifier's output. That net lies inside the extracted cell, which a deck cannot cut, so the binding row never gets a figure.
     - high
     - The loop gain is derived without opening the loop, as T = Vs/(VCM − Vs) from the sense midpoint Vs, which the layout labels so that the deck can probe it. The first derivation from the outputs, T = H/(1 − H), was dropped after Q1. The ``cmfb`` bench prints the margin only for a loop that crosses 0 dB once and is positive and above 1 at 1 Hz.
     - ``make cmfb-study`` sets the ``cmfb`` bench's margin beside a loop broken at M9's gate in a copy of the schematic's netlist, at the seven corners of the OTA's limits. They agree within 2.04 degrees (CI run of commit 7dca824, OTA, CMFB loop study). ``tests/test_ota_benches.py`` holds the margin lines against a hand value and expects no margin from loops with no crossing, three crossings or the wrong sign. Step 11: the same comparison on a copy of the extracted netlist.
     - partly built
   * - R5
     - At 280 uA per side gm5 is near 2.5 mS. With C1 near 0.15 pF from Cgs5 at L = 0.5 um the effective load reaches 1.1 pF, and p2/fu falls well below 2.2.
     - high
     - Synthesis sizes gm5 from CL + C1 + CL·C1/Cc with C1 from Cgg and Cgd, and refuses a design point whose p2/fu is below 2.2 at any of the seven corners unless the point records that miss with its figure. The design point misses it at every corner (1.187 at ff_cold_rc to 1.879 at ss_hot_rc), because the unity-gain bandwidth spreads more than 2:1 with a fixed reference. Its phase margin, with Rz's zero and each stage's feedforward through cdg, is 63.2 to 71.7 degrees predicted and 65.4 to 73.5 degrees on the schematic (Sizing, Design point).
     - ``python -m sg13analog.sizing.report`` prints p2/fu at the seven corners, and ``tests/test_ota.py`` refuses a p2/fu whose recorded figure differs. ``report --cross-check`` holds p2 at tt against ngspice ``.pz`` of the second stage (0.925). The report sets the predicted phase margin beside the schematic's at the seven corners, within 1.6 to 2.7 degrees (CI run of commit 7dca824). Step 11: the extracted phase margin.
     - partly built
   * - R6
     - With one length for every device of a type, M5 must be short for p2 while M3 must be long for gain and offset. The DC gain budget fell to about 47 dB.
     - high
     - The EKV fit stays on one reference device of each type. Sweeps at 0.13, 0.5 and 1.0 um give each length's Early voltage and Cgg, and synthesis chooses a length per role, with cascoded first-stage loads as the fallback. The reference fit scaled by W/L misses the other lengths (up to 890%), so each swept length also has its own fit of the same form, which sizing reads.
     - Step 5: ``python -m sg13analog.sizing.ekv`` prints the length-scaling errors, three ways, and each length's own fit and Early voltage; ``tests/test_ekv.py`` fails when an own fit passes 5%. The sizing report holds the predicted DC gain against the schematic's at the seven corners, 0.590 dB low at ss_hot (CI run of commit 7dca824). Step 11: against the extracted netlist.
     - partly built
   * - R7
     - With a fixed IBIAS the pair's gm/ID falls from about 12 at 27 C to 9.3 at 125 C. A 70 uA tail then gives gm1 = 0.33 mS and a noise of 13.9 to 15.3 nV/rtHz against a limit of 15.
     - high
     - The tail and gm1 are sized at ss_hot (about 80 uA), and Cc keeps the unity-gain bandwidth at 220 MHz or more there. ``python -m sg13analog.sizing.noise`` sizes the pair at ss_hot for 13.5 nV/rtHz with each device's excess-noise factor at 10 MHz from the kit's noise model. With the model at the drawn finger widths (the pair in 2 um fingers, the loads in 1 um) it gives a 76.93 uA tail and a pair of 48 um at L = 0.5 um, with 13.50 nV/rtHz at ss_hot and ss_hot_rc and 8.69 to 10.69 nV/rtHz at the other corners (commit ab4af41).
     - ``tests/test_noise.py``: the sized first stage meets its budget at ss_hot, and the formula is held against ngspice ``.noise`` on the first stage alone at tt and ss_hot (0.989 and 0.990 of the simulated figure at commit ab4af41). Steps 7 and 8: predicted against simulated noise of the whole OTA at ss_hot in the sizing report.
     - partly built
   * - R8
     - Halving the pair's width at a fixed current lowered gm by 24% in a probe, so the noise rises only about 1.15 times. The fault is caught only where the clean noise at ss_hot is above about 13.1 nV/rtHz, and not at tt.
     - medium
     - The sizing report predicts the noise with the pair at half width at every corner before layout. The design is not changed to help the catch, and a miss is listed as a pending row with its figure. The prediction of the first stage (commit ab4af41, with the pair at half width read from the model in 1 um fingers) is 16.02 nV/rtHz at ss_hot and ss_hot_rc, above the 15 nV/rtHz row, and 10.54 to 12.85 nV/rtHz at the other five corners, so the fault is expected to be caught at ss_hot and ss_hot_rc only. The first stage's ``.noise`` gives 16.11 nV/rtHz at ss_hot.
     - ``python -m sg13analog.sizing.noise --bench`` and ``tests/test_noise.py`` (the half-width pair is noisier at every corner). Step 12: the fault run on the OTA, with its noise beside the predicted figure in this table. Pending as ``fault:pair_half_width`` until then.
     - partly built
   * - R9
     - ``dc_gain`` is met, a later change gives 49 dB at ss_hot, and the wildcard ``ota:*`` lets the row be listed as pending again, so CI stays green.
     - high
     - signoff fails a run when a pending row of its own keys (``NAME:CHECK`` or ``NAME:CHECK:ITEM``, wildcards included) has nothing failing under it, and its lock check fails on a row that is not on the locked list. The project's own check holds only the rows that signoff does not judge: a ``primitive:`` row must name no primitive that ``sg13analog.layout`` exports, and a ``fault:`` row no ``[[fault]]`` of a configuration (see P5).
     - signoff's own pending and lock checks in every ``signoff run``. ``tests/test_pending_rows.py``: a stale ``primitive:diff_pair`` row, a wildcard ``primitive:`` row and a stale ``fault:`` row each fail, as do a garbled or missing pending list, an unreadable library and an unreadable configuration. ``make check`` runs ``make pending-check`` on the committed list. Rows under ``rules:``, ``study:`` and ``cace:`` are not checked against what exists.
     - built
   * - R10
     - The synthesis step held four sizing modules, the schematic, six benches and three cross-checks, and the layout step needed many 12-minute signoff loops.
     - low
     - The work is cut into seventeen steps of about three hours each.
     - Every issue is filed at the size of one step.
     - in force
   * - R11
     - With ``bias`` and ``amp`` added, a whole run takes about 37 minutes on 8 cores and 74 to 111 minutes on 2, against a limit of 60.
     - high
     - Faults run on ``ota`` alone, ``amp`` skips the offset row, configurations run in parallel up to ``nproc``, and the budget is 25 minutes on 8 cores.
     - Steps 12 and 16: the whole CI run timed with ``taskset`` on two cores, and the figure recorded.
     - not built
   * - R12
     - With HOME empty and several xschem runs started together, a run can exit 1 without a netlist, and a fault build loses its schematic.
     - medium
     - ``.ci/run`` creates ``$HOME/.xschem``, and netlisting runs one schematic at a time with ``set undo_type memory``.
     - CI on a clean clone with an empty HOME. The folder is made today, but no schematic is netlisted before step 8.
     - partly built
   * - R13
     - ``.ci/run`` failed only on SIGNOFF FAIL or SIGNOFF ERROR, so a run that was killed or printed no verdict passed.
     - high
     - A run passes only when signoff exits 0 and the last line of its log is SIGNOFF PASS or SIGNOFF OPEN (``scripts/verdict.py``).
     - ``tests/test_verdict.py``: a log cut before its verdict, PARTIAL, FAIL and ERROR logs, an empty log, a missing log and a PASS with a non-zero exit all fail.
     - built
   * - R14
     - A constant-gm reference has a second DC solution with no current. An operating point of ``amp`` can land there, and every row is then judged on a dead circuit.
     - high
     - Every ``bias`` and ``amp`` bench prints the reference current, a row requires it above a minimum, and a transient bench starts the block from a supply ramp.
     - Step 15: the start-up bench with the start-up circuit removed in a bench-only copy, which must fail.
     - not built
   * - R15
     - Halving the pair's finger count can leave a count that the common-centroid pattern refuses. The ``ValueError`` is a crash, which is no catch.
     - medium
     - The half-width patch halves the finger width and keeps the count and the pattern. Every fault is tried on the first whole layout.
     - Step 12: the three fault runs on the OTA.
     - not built
   * - S1
     - The derived T = H/(1 − H) needs equal gain from VCM and from the sensed average. At ss_hot the error amplifier's tail is near triode (gtail = gm/4), the ratio is about 0.8, and a true margin of 40 degrees reads about 51 degrees. One comparison at tt cannot show it, because there the tail is saturated.
     - high
     - The broken-loop comparison runs at all seven corners of the OTA's limits, on the schematic at step 9 and again on a copy of the extracted netlist at step 11. Where the two margins differ by more than 3 degrees, the design is mended until they agree, and the row is not met before (see T3). On the first schematic the tail's conductance made the gain from VCM about 6 % above the gain from the midpoint, and the derived loop gain turned negative at low frequency. The error amplifier now takes the difference of its halves (M17 to M19), so the tail drops out, and its pair is small, so that VCM couples little into the midpoint through the pair's gate-source capacitance.
     - ``make cmfb-study`` at the seven corners on the schematic: the derived margin lies 1.51 to 2.04 degrees above the broken loop's (CI run of commit 7dca824). The attempts that led there are recorded in OTA, CMFB loop study. Step 11: the same on the extracted netlist, pending as ``study:cmfb_loop_check``.
     - partly built
   * - S2
     - The crossing study ran only ``op``, which capacitors do not change. With ss transistors against bcs capacitors p2/fu falls from 2.2 to about 1.7 and the phase margin to about 59 degrees, and the study records no miss.
     - medium
     - Every crossing runs ``op``, ``ac``, ``cmfb`` and ``noise``, and each figure is compared with its row's limit.
     - Step 14: the crossing study. Pending under ``study:crossings`` until then.
     - not built
   * - P1
     - The simple mirror's row holds both outputs at V(IN) (0.42 V), so ``mirror_nmos`` (L = 1 um) reads 0.1% while the same cell gives -7% at 0.25 V, +6% at 0.6 V and +22% at 1.2 V at tt. A tail or load mirror sized from the row would carry the wrong current at its real drain voltage.
     - high
     - The row stays as the specification has it. The ``mirror`` bench also prints ``simple_slope_pct`` (OUT2 error per 100 mV around V(IN)) and ``simple_error_06_pct`` (OUT2 at 0.6 V) at every corner, and the gallery datasheet gives the windows per corner. Synthesis takes each mirror's error at its real drain voltage.
     - The ``mirror`` bench in every ``signoff run`` of ``primitives`` at tt, ss_hot and ff_cold, ``tests/test_mirror_bench.py``, and the hand value of the slope from the model's gds/ID at tt in the gallery datasheet. Synthesis is step 7.
     - partly built
   * - P2
     - At ss_hot the cascode mirror is -1.0% at 0.45 V and -4.9% at 0.35 V, while its row's sweep starts at 0.5 V. An output that feeds a PMOS diode sits near 0.355 V.
     - medium
     - The ``mirror`` bench prints ``cascode_knee_v``, the lowest output voltage from which the error stays within 1%, from a sweep that starts at 0.3 V, at every corner. The bias tree's benches hold its mirrors at their real output voltages with a bias from a real device.
     - The ``mirror`` bench at three corners and ``tests/test_mirror_bench.py``. The bias benches are step 15.
     - partly built
   * - P3
     - The ladder drew rppd only, so two 393 kohm sense resistors took 2363 um2, and each OTA output saw 111 fF, 73 fF of it from an end dummy shorted onto the output. That is 22% more than the 0.5 pF load and costs about 4 to 5 degrees of phase margin.
     - high
     - ``resistor_ladder`` takes ``device="rhigh"`` with the kit's own limits for each type, and ``dummy_port=True`` puts both end dummies on a port of their own, ``D``, for a quiet node. The gallery cell ``cm_sense`` is two rhigh units of 250 kohm by the kit's formula (273.8 kohm in the kit's model) at w = 0.5 um with the middle tap, 322.9 um2. Each end sees 3.98 fF to the substrate.
     - The ``ladder`` bench on the extracted ``cm_sense`` (``sense_ratio_error_pct``, ``sense_r1_kohm``, ``sense_t0_to_sub_ff``, ``sense_t2_to_sub_ff``) in every ``signoff run`` of ``primitives`` at tt, ss_hot and ff_cold; ``tests/test_ladder.py`` for the rhigh limits and the dummy port; ``tests/test_ladder_sense_bench.py``. The hand checks of the resistance and of an end node are in the gallery datasheet.
     - built
   * - P4
     - ``cap_array`` joined every bottom plate into one net and always drew a ring of dummies, so the two Miller capacitors needed two arrays of 5 units of 50.5 fF, about 5280 um2, over the OTA's area row. Neither plate's capacitance to the substrate (about 23 fF for the bottom and 16 fF for the top, 9% and 6% of Cc) was printed.
     - medium
     - ``cap_array`` draws split bottoms (``split=True``, ports ``BOT1`` to ``BOTN`` on Metal4 buses) and leaves the ring out with ``dummies=False``. It refuses a split placement in which a column holds two groups, and split bottoms with the ring. The gallery cell ``miller_pair`` holds two capacitors of 248 fF in one interleaved row, 1762.8 um2. The ``caparray`` bench prints each plate's capacitance to the substrate and the coupling between the two capacitors.
     - The ``caparray`` bench on the extracted ``caparray_124`` and ``miller_pair`` in every ``signoff run`` of ``primitives``; ``tests/test_cap_array.py`` (refusals, unequal groups in both orders), ``tests/test_caparray_bench.py`` and ``tests/test_caparray_pair_bench.py``. The hand sum of a plate's capacitors to the substrate is in the gallery datasheet.
     - built
   * - P5
     - signoff fails a run whose pending row of its own keys has nothing failing under it, and its lock check fails a row that is not locked, yet ``scripts/met_rows.py`` judged the same rows a second time from ``report.json`` against a committed met list.
     - low
     - The met list, ``make met`` and the reading of ``report.json`` are removed. ``scripts/pending_rows.py`` keeps only the ``primitive:`` and ``fault:`` rows, which signoff does not judge.
     - signoff's pending and lock checks, and ``tests/test_pending_rows.py`` (see R9).
     - built
   * - Q1
     - With shunt capacitors of 25 fF and a midpoint load of 25 fF the rhigh sense network passes about 0.67 of the output average above 1/(R·Cs), and rhigh spreads from 0.60 to 1.45 times typical over the seven corners. T = H/(1 − H) with H = Vout,cm/VCM then reads 4 to 23 degrees low, and at ff_cold a true margin of 60.4 degrees reads 42.6 degrees, below the 45-degree row.
     - medium
     - The loop gain is taken as T = Vs/(VCM − Vs) at the sense midpoint, which the schematic names and the layout labels. The broken-loop comparison of S1 stays for the error amplifier's unequal input gains.
     - The ``cmfb`` bench reads T at ``v(xdut.sense)``. ``make cmfb-study`` holds it against the broken loop at the seven corners on the schematic, within 2.04 degrees (CI run of commit 7dca824). Step 11: again on a copy of the extracted netlist, pending as ``study:cmfb_loop_check``.
     - partly built
   * - Q2
     - The sweeps cover tt, ss_hot, ff_cold and ss at -40 C only, so nothing predicts sf or fs, and synthesis has no resistor or capacitor corner factors. Cc sized at ss_hot misses ss_hot_rc, which is the worst corner for bandwidth, and ff_cold_rc, the worst for phase margin.
     - high
     - Sweeps and the EKV fit also at sf and fs (27 C). Synthesis runs at all seven corners with the kit's passive corner factors and temperature coefficients, sizes Cc at ss_hot_rc and checks p2/fu at ff_cold_rc, sf and fs. The simulated column comes from signoff's own benches on the schematic in step 8.
     - Step 6: ``make sweeps`` sweeps sf and fs at 27 C, and ``tests/test_ekv.py`` holds their fits within 5% (largest 1.29% at the reference length, nmos sf, gm/ID, and 2.18% at the other lengths, nmos sf, L = 0.13 um, gm/ID). Noise sizing judges all seven corners, with ss_hot_rc and ff_cold_rc on their process corner's model. Steps 7 and 8: the sizing report beside ``signoff sim`` on the schematic at seven corners. Pending as ``study:sizing_report`` until then.
     - partly built
   * - Q3
     - The datasheet's 5 process x 3 passive x 3 supply x 3 temperature conditions move res and cap together, so ss_hot_rc and ff_cold_rc, which gate the OTA, are never characterised, and the least bandwidth and margin come from milder corners.
     - medium
     - The two crossing corners are added at their own supply and temperature, 137 conditions in all.
     - The CACE datasheet of the OTA. Pending as ``cace:ota`` until then.
     - not built
   * - F1
     - The device model knew one finger of 10 um, while the gallery draws pairs in 2.5 um fingers and mirrors in 1, 2 and 4 um fingers. At tt, L = 0.5 um and \|VDS\| = 0.6 V an nmos in 2 um fingers carries 33.4% less current per micron than the 10 um finger at the VGS where the latter has gm/ID = 12 1/V. At equal gm/ID its VGS is 27 mV higher and its current per micron 5.7% lower, while a pmos keeps its VGS and carries 6.4% more.
     - high
     - ``make sweeps`` sweeps every type, length and corner also in fingers of 1, 2 and 4 um, each as four fingers. Each width has its own fit, and the model refuses a width that was not swept. Sizing reads the fit of the drawn finger width.
     - ``tests/test_ekv.py`` judges all 144 fits in narrow fingers against 5% (largest 2.75%, nmos ss_cold, L = 0.13 um, 2 um fingers, gm/ID). ``tests/test_mirror_check.py`` runs the extracted ``mirror_nmos`` at tt, whose OUT2 of 16 fingers of 1 um no sweep holds. Its current is within 0.55% of the model in 1 um fingers, where the 10 um finger's model is 29.9% off (``python -m sg13analog.sizing.mirror_check`` at commit e5cc4f0).
     - built
   * - F2
     - Signoff's drc already runs the kit's wide-metal spacing rules (M1.e, M1.f, Mn.e, Mn.f, TM2.bR), so an own script would judge the same rule twice.
     - low
     - No own wide-metal script. The own checks are the latch-up distance, which stands in beside the ``tool:`` row ``rules:latchup``, and the guard ring.
     - Signoff's drc, which the project does not repeat. ``make rules`` runs the two own checks on every GDS.
     - in force
   * - F3
     - Fingers of 1, 2 and 5 um, each swept as W = 10 um, leave out the 4 um cascodes of the gallery, and a pair in 5 um fingers would have its half-width fault at 2.5 um, which the model would refuse.
     - medium
     - Fingers of 1, 2 and 4 um, each swept as four fingers. The pair's finger width is chosen only where its half is swept (2 or 4 um). ``ekv.covers`` says whether the model knows a device.
     - ``tests/test_noise.py`` asks the model for every device of the sized first stage and for the pair at half its finger width. Step 7: synthesis refuses a design point with a device, or a pair's half width, that ``ekv.covers`` does not know.
     - partly built
   * - F4
     - A fit per finger width started from 18 points would take the device-model study from about 13 s to about 51 s, run twice by pytest, and a test that timed the command against 60 s would then fail.
     - medium
     - Each fit in narrow fingers is started once from the same length's fit in 10 um fingers, and no test has a limit in seconds. ``make check`` runs the study as a command and prints its run time in the CI log.
     - The line ``run time of the fits`` in the CI log (24.0 s in the CI job on a clean clone of commit 9da6966, with the 144 fits in narrow fingers; pytest took 102 s of that job, against 89 s at commit 9584680 before the fits in narrow fingers).
     - built
   * - F5
     - With a default finger width of 10 um, noise sizing and every other caller would keep the one-finger model without a failing test, and sweeps at one drain voltage could not give the Early voltage at a device's own drain voltage.
     - high
     - The finger width is a keyword argument without a default in ``ekv.model``, ``ekv.early_voltage`` and the capacitance tables. ``ekv.early_voltage`` reads gds/I_D at the device's own \|VDS\| between the sweeps at 0.3, 0.6 and 1.2 V and refuses a drain voltage outside them.
     - ``tests/test_ekv.py``, ``tests/test_caps.py`` and ``tests/test_sizing_sweep.py`` call each without a finger width and with 3 um and expect a refusal. ``tests/test_ekv.py`` holds the interpolation and the Early voltage at 0.3 V against the slope of a VDS sweep. Noise sizing now reads the pair in 2 um fingers and the loads in 1 um fingers.
     - built
   * - F6
     - No pending row held the finger-width work, so a release could have been cut with the one-finger model in use.
     - medium
     - ``study:ekv_fit:finger_width`` stood in the locked pending list until the model answered at the drawn finger widths, and has left ``signoff/pending`` with this work.
     - Signoff's lock check.
     - built
   * - T1
     - The ``ac`` bench of the feasibility point fed each output back to its input through a level shift of VICM − VCM and 1 GH. That loop also returns the common mode to the inputs and fights the CMFB. ngspice settled with both outputs at VDD, the pair off and 54 uA drawn, where the differential gain is near zero.
     - medium
     - A bench that closes a DC loop feeds back the differential output alone, from a controlled source at VICM ± (Voutn − Voutp)/2 through 1 GH into each input. On the same design point the outputs then settled at 0.602 V with 0.448 mA drawn, and the bench gave 55.1 dB, 340 MHz and 70.1 degrees at tt.
     - ``tests/test_ota_benches.py`` runs ``signoff sim signoff/ota.toml ac`` and holds both outputs within 30 mV of VCM and their difference within 5 mV at all seven corners. On the clean clone of commit 7dca824 the outputs lay within 2.1 mV of VCM, and the two agreed within the printed 10 uV at every corner.
     - built
   * - T2
     - signoff makes no ``ROW/schematic`` item for a row whose bench is missing and only a note for a stretch row, and it fails a pending row under which nothing fails. A scratch configuration that listed ``offset_sigma/schematic`` and ``area`` as pending printed "nothing fails under the pending row" for both and ended SIGNOFF FAIL.
     - medium
     - ``ota:*`` is replaced by one ``ota:spec:ROW`` row for each of the seven binding rows and no ``/schematic`` row, so a schematic figure that misses its limit fails CI. The stretch rows not measured yet stand under the project's own keys (``stretch:ota:area``, ``stretch:ota:closed_loop_bandwidth``), and ``make check`` fails such a row once its layout or bench exists.
     - The CI run of commit 1a93869 ended SIGNOFF OPEN for ``ota`` with the five schematic items passing at all seven corners, and the CI run of commit 7dca824 with all seven passing and the closed-loop stretch row measured, after ``stretch:ota:closed_loop_bandwidth`` left the list. ``tests/test_pending_rows.py`` fails a ``stretch:`` row once its bench or its cell's layout is configured, and passes it before.
     - built
   * - T3
     - Once ``signoff/ota.toml`` exists, a row ``ota:CHECK`` must name one of signoff's checks. A scratch configuration with ``dut:cmfb_loop_check`` in its pending list ended SIGNOFF ERROR (exit 2), so the locked row would have stopped every OTA run. The comparison that the row stood for also needed extracted capacitances at step 9, before any layout, and no later step ran it.
     - high
     - The locked row is now ``study:cmfb_loop_check``. The broken-loop comparison runs on the schematic at step 9 and again on a copy of the extracted netlist at step 11. Where the two margins differ by more than 3 degrees, the design is mended (the error amplifier's tail headroom first) until they agree.
     - The CI run of commit 1a93869 ended SIGNOFF OPEN, with ``study:cmfb_loop_check`` in the pending list. ``make cmfb-study`` runs in ``make check`` and fails past 3 degrees; in the CI run of commit 7dca824 the two margins agreed within 2.04 degrees at the seven corners, after the mends recorded in OTA, CMFB loop study. ``tests/test_cmfb_loop.py`` holds the copy of the netlist, the study's bench, a pair of margins 2.99 and 3.01 degrees apart in both signs, the worst corner in both orders, and missing, empty and garbled logs. Step 11: the comparison on the extracted netlist, for which the row stays.
     - partly built
   * - T4
     - Netlisted with ``top_is_subckt 1``, xschem wrapped a whole testbench, ``.control`` block included, in a ``.subckt`` and exited 0. signoff filed "bench ac instantiates none of the cells" under the item ``dc_gain``, which the row ``ota:spec:dc_gain`` covers, and the run ended SIGNOFF OPEN without a single schematic figure. A design value missing from the Tcl array also netlisted with exit 0, as ``l=?`` and a stray line.
     - high
     - Testbenches are netlisted with ``top_is_subckt 0``. The netlisting rule refuses a bench deck without a top-level instance of ``ota``, a ``.control`` block inside a ``.subckt``, and any ``=?``. The sizing report fails when a row with a bench has no schematic figure at one of its corners.
     - ``tests/test_netlist.py`` netlists the ``ac`` bench with ``top_is_subckt 1`` and expects the refusal, refuses decks without a top-level ``ota``, with ``.control`` inside a ``.subckt`` and with ``l=?``, stops on a size taken out of the Tcl array and on a missing or garbled value of the design point (also through ``make``, which writes no netlist), and checks that ``make`` and ``.ci/run`` stop without xschem. ``tests/test_report.py`` fails a ``values.csv`` without one of the rows, without the offset row or with a corner missing.
     - built
   * - T5
     - ``make`` ran the sizing report before ``signoff run``, which empties ``build/signoff/ota/`` first. On a clean clone the report read nothing, and elsewhere it read the previous design point's figures, such as the old Cc's bandwidth beside the new prediction. Once the layout exists, that folder holds only extracted figures.
     - medium
     - The report depends on the signoff run that it reads, takes only rows whose ``netlist`` column says ``schematic``, refuses a ``values.csv`` older than ``blocks/ota/design.toml`` and names the commit of the run. From step 11 the schematic figures come from ``signoff sim signoff/ota.toml BENCH --schematic``, and the extracted figures are printed beside them.
     - ``tests/test_report.py`` fails a ``values.csv`` older than the design point, one with only ``layout`` rows, and garbled or duplicated ones. ``make sizing-report`` depends on ``signoff-ota``. Step 11: the report with the extracted figures beside the schematic ones. Pending as ``study:sizing_report`` until then.
     - partly built
