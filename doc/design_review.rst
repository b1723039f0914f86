Design review
=============

The instrumentation amplifier is a three-phase CDS stage with a gain of 10
(5 pF input and 0.5 pF feedback per side) around a fully differential OTA,
after *Micropower High-Performance SC Building Block for Integrated Low-Level
Signal Processing*, section II. The OTA has a PMOS input pair in weak
inversion, NMOS mirrors of ratio 3 with triode degeneration and cascodes on
both output branches. Its offset is nulled by the auxiliary pair (M13, M14) in
the mirror degeneration, whose gates follow the outputs in phases 1 and 3 and
are held on C_H in phase 2. The sample-and-hold tracks the outputs in phase 2.

The plan's review (Design review of the plan, findings 1 to 9) backs each
finding with a hand calculation or a short ngspice run on the kit models. A
second reading of the plan added three cases, found without simulation (issue
8, Cases from a second review of the plan). We probed S1 and S2 once in
ngspice. Writing the reference's equations as code and recomputing its Table I
(doc/equations.rst) added E1 to E3, and the sizing tool (doc/sizing.rst) E4 to
E8. The plan's third review (findings 19 to 26) is carried as rows T19 to T26
as their work is taken up, findings 16 to 18 of the review of the change as
S16 to S18, and the comparison of the tool with the extracted OTA added E9 to
E13. The bias block added E14 to E16, the bootstrapped switch E17 to E19, and
the review of the switch W1 to W7. The plan's fourth review (findings 27 to 30)
is carried as rows F27 and F29 as their work is taken up, one fresh review
of the switch repair added V1 to V9, and the OTA under mismatch added O1. Every
one is a row below.

A row stays open until its last column names a run that CI makes. When that
run lands, the row is updated and its pending key leaves signoff/pending in
the same change.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Without cascodes A1 is 300 to 1200, so the static error 12/A1 costs
       1 to 4 % of gain and the gain row fails.
     - high
     - Both output branches have weak-inversion cascodes, and A1 must be at
       least 2·10^4 at every corner. The error is split into a static part
       (gain row) and a dynamic part (settling row).
     - The OTA open-loop bench prints A1 and A3 on the extracted netlist at
       the five CI corners (doc/ota.rst), and ``lincds check ia`` holds the
       tool's A1 to it in CI (+3.9 to +10.0 % after ``signoff run`` in the
       change that added the bootstrapped switch, doc/sizing.rst). The gain
       bench at ss 1.62 V 125 C and both -40 C corners comes with the IA
       transient bench (``lincds:review:a1_gain_corners``).
   * - R2
     - With a DC input the S/H holds an equal sample, so phase 2 starts
       nearly settled and an OTA sized with T1 in eq. 7b still passes.
     - high
     - The transient bench drives a full-scale input that reverses every
       period and compares the end of phase 2 with a settled second run.
     - Comes with the IA transient bench and the eq. 7b fault, which must
       fail the settling row (``lincds:review:reversing_input``).
   * - R3
     - The 1.5x GBW margin was taken at tt. At sf and fs, -40 C, 1.62 V with
       res and cap high, GBW falls to about 236 kHz against the 266 to
       282 kHz that eq. 7b needs.
     - high
     - The tool evaluates eq. 7a, 7b and 8 at every corner with R(T,
       corner), C(corner) and the full load, and applies the margin at the
       worst one.
     - In part: ``lincds size ia`` evaluates the floors at all 25 corners
       and holds the margin at the worst
       (test_every_floor_holds_its_margin_at_every_corner and
       test_binding_floor_in_both_orders in tests/test_sizing.py), and
       ``lincds check ia`` holds its GBW to the extracted OTA bench at the CI
       corners (+4.0 % at sf and +4.3 % at fs, -40 C, and at most +7.0 %, at
       ss, 125 C, after ``signoff run`` in the change that added the
       bootstrapped switch). Settling at sf and fs, -40 C comes with the IA's
       transient bench (``lincds:review:worst_corner_gbw``).
   * - R4
     - ngspice reads res_xhigh_po at the same value at -40, 27 and 125 C, so
       every PTAT-bias figure at the temperature ends would be wrong.
     - high
     - The current reference uses res_high_po or no resistor, and the bias
       prediction applies the kit's coefficients.
     - tests/test_resistors.py runs res_high_po and res_xhigh_po at -40, 27
       and 125 C in tt, hh and ll and holds res_high_po to the kit's
       coefficients within 0.2 %. The xhigh_po case stays as a documented
       case. The reference uses res_high_po, and tests/test_reference.py holds
       its predicted current to a beta multiplier with its pfet mirror run in
       ngspice, at tt 27 C, tt -40 C and 125 C, hh -40 C and ll 125 C. The
       bias block's start-up bench prints the reference current at the five
       CI corners, from 135 nA at -40 C to 282 nA at ff, 125 C (row
       bias_current in ``signoff run``, doc/bias.rst).
   * - R5
     - A mis-sized auxiliary pair raises the offset bound 7 to 60 times but
       stays below the 2 mV row, so its planted fault would pass.
     - high
     - The offset-bound check computes eq. 3 from the simulated A1 and A3 at
       each corner and fails above twice the eq. 5 bound.
     - ``lincds offset-bound ia`` in CI (``make offset-bound``), on A1 and A3
       of the OTA bench from ``signoff sim``. tests/test_check.py holds cases
       just inside and just past the factor, A1 and A3 in both orders of size,
       and missing, garbled and non-positive figures. With the triode gates
       at VTRI and ΔV3 of 0.1 mV the planted fault of five times the
       auxiliary units no longer failed this check (E14). With ΔV3 of 0.2 mV
       eq. 3 of the faulted copy reaches 2.28 times eq. 5 at tt, but CI does
       not run the check on that copy. The fault is ``aux_pair_five_times``
       and fails the ota_a1 row.
   * - R6
     - When all phase-1 switches open together, their charge lands on about
       0.16 pF and gives tens of mV per side, hence systematic offset and a
       CMRR near 79 dB.
     - high
     - PHI1 opens only the VREFI switches. PHI1D opens the plate switches
       0.5 us after PHI3 (bottom-plate order).
     - Comes with the switches and the mismatch bench: an offset run with
       extra charge on one plate switch and a CMRR step run with 8 fF on one
       OTA input (``lincds:review:plate_switch_charge``).
   * - R7
     - ``[[rebuilt]]`` compared the sizes file with itself, so a change in
       the sizing code without new sizes would pass.
     - medium
     - ``lincds size`` writes build/sizes/, every later step reads that
       copy, and ``[[rebuilt]]`` compares ``design/*.sizes.toml`` with it.
     - The fault ``nudged_sizing_constant`` of signoff/ia.toml moves the PMOS
       cascode offset in lincds/sizing.py and fails ``rebuilt``.
   * - R8
     - The noise budget left out the mirrors and the OTA noise held on C_H,
       the largest term. The total is 97 to 112 uV at 125 C.
     - medium
     - The sizing report carries every term at 27 C and 125 C, and C_H is
       chosen between 2 and 4 pF against this term and eq. 7a.
     - In part: the sizing report carries the terms at every CI corner
       (doc/sizing.rst, 66.3 uV at tt and 79.1 uV at worst in ``make
       sizes``). The noise bench that is compared with them comes later
       (``lincds:review:noise_terms``).
   * - R9
     - At sf, -40 C, 1.62 V a VREFI of 0.45 V leaves the tail 0.05 to 0.09 V
       and it drops into triode.
     - medium
     - VREFI is PTAT, at most 0.33 V at -40 C, and the tool derives the
       window at every corner from the tables.
     - The OTA bench, biased by the bias block, prints tail Vsd, the VREFI
       window and VREFI at every CI corner (doc/ota.rst), and the row
       ota_vrefi_margin holds VREFI at least 50 mV inside the window in
       ``signoff run`` (0.246 V at sf, -40 C, the least). The sizing tool
       places VREFI at least 50 mV inside the window at every corner, with
       test_vrefi_window_limit at both edges.
   * - S1
     - In phase 2 nothing restores the output common mode. With the
       auxiliary gates held, a rise of the output CM reaches the inputs
       through C and cuts the tail and sink currents, so the CM loop is
       positive. The S/H carries the error into the next period.
     - high
     - Open. A common-mode loop that acts in phase 2 is needed, for example
       switched-capacitor CMFB from the outputs onto the output-source
       gates, refreshed to VREF in phase 1.
     - Probe runs below (loop gain 20 to 38, runaway at ss 125 C). The IA
       transient bench must start from a displaced output CM and fail if it
       does not return to VREF within the swing allowance
       (``lincds:review:phase2_output_cm``).
   * - S2
     - A CMOS input switch at ss, -40 C, 1.62 V has a dead zone inside the
       input common-mode range, so the 5 pF input is not fully sampled
       (plan's finding 11).
     - high
     - Fixed for the switch. The input sampling, shorting and PHI3 switches
       are the bootstrapped cell bootstrap_switch (doc/switch.rst), which the
       tool sizes for the series Ron of the plan and whose shorting Ron enters
       eq. 7b. Its Ron stays between 2.2 and 6.3 kOhm from 0.3 V to VDD - 0.3 V.
     - The switch bench in ``signoff run`` at the five CI corners, row
       switch_series_ron (at most 16.2 kOhm, ss, 1.62 V, 125 C). The gain,
       settling and CMRR benches at the three input common modes come with
       the IA (``lincds:review:input_cm_range``).
   * - S3
     - If the start-up circuit never frees the beta multiplier, the final
       value taken from the same run is the leakage, so the start-up row
       passes a dead chip.
     - high
     - Fixed. The start-up bench of the bias block takes the final current
       from a bias_core forced on with no start-up circuit, and its rows fail
       when either VDD ramp (10 us, 1 ms) ends more than 10 % from it or takes
       more than 100 us (doc/bias.rst).
     - The start-up bench at the five CI corners in ``signoff run`` (final
       error at most 0.017 %, delay at most 2.6 us), and the fault
       injector_gate_to_vss, which leaves the reference at its leakage at the
       27 C and -40 C corners and must fail the error row.
   * - S16
     - A start-up circuit that never lets go is not seen when the forced run
       holds the same leakage. A pfet injector held at 0.2 V leaks a third of
       a 0.2 uA branch at ff, 125 C (plan's finding 16).
     - medium
     - Fixed. The forced run has no start-up circuit, and the bench fails
       when the start-up branch carries more than 1 % of the reference at the
       end of a ramp. Our injector is an nfet of 0.42/0.5 um.
     - The start-up bench in ``signoff run`` (at most 0.011 % at ff, 125 C).
       The faults injector_held_at_0v2 and injector_held_at_0v3 hold the
       injector's gate in the bench, and injector_held_on ties it to VDD,
       which fails the branch row at every corner. In the faults check of
       ``signoff run``, at 0.2 V the nfet leaks only 0.32 %, under the row,
       but it no longer starts the reference at 27 C and -40 C and takes 136
       to 353 us at 125 C, which fails the delay row. At 0.3 V it carries
       2.0 % and fails the branch row.
   * - E1
     - Table I's charge-transfer inaccuracy of 0.13 % does not follow from
       its own values. Eq. 7b at the table's 420 kHz and 45 us gives
       0.0020 %, and slewing a 2 V step at the table's 65 mV/us before it
       gives 0.164 %, the closest of four readings.
     - low
     - None in the design, which takes 0.13 % as its settling target and
       sizes by eq. 7b and 8 at the worst corner. The test stays in as a
       listed miss.
     - test_table1_epsilon in tests/test_equations.py, a strict xfail
       (``lincds:miss:table1_epsilon``).
   * - E2
     - Eq. 5 as printed leaves out the factor 1 + 1/a of eq. 3, so at the
       optimum A3 eq. 3 is already 1.1 times the bound (100.4 uV against
       91.3 uV for Table I). At k times the optimum A1/A3 the ratio is
       1.1 (k + 1/k)/2, which is 1.375 at k = 2. A pair mis-sized by 2
       therefore passes a check at twice eq. 5, where the plan's review
       (finding 5) gives 7 times.
     - low
     - The check compares eq. 3 with twice eq. 5 as the plan states. It
       fails beyond k = 3.34 or below 0.30, so the planted fault must lie
       outside that, as the five times of the statement of work does
       (ratio 2.86).
     - test_eq5_is_the_minimum_of_eq3 and
       test_table1_offset_of_eq3_at_the_printed_gains in
       tests/test_equations.py, and the offset-bound check of R5.
   * - E3
     - The PHI1 charge ΔV1 is corrected by the offset loop only in the 8 us
       between the falls of PHI1 and PHI3. At the eq. 7a floor with
       A1/A3 = 20 and 1 % in T1 the loop's time constant is 15.2 us, so
       59 % of ΔV1 is still at the input when PHI3 falls.
     - low
     - The sizing tool holds a third floor, the GBW at which the PHI1 charge
       left when PHI3 falls is below the eq. 5 bound, with the same margin.
       The design input is 0.01 mV of PHI1 charge step, to be measured by the
       plate-switch run of R6.
     - test_limits_past_the_edge in tests/test_sizing.py. At worst 4.9 uV
       is left (ff, 1.98 V, -40 C, res and cap high, ``make sizes``).
   * - E4
     - With the gates of M11 to M14 at VREF = VDD/2, A1/A3 spreads from 4 to
       42 over the 25 corners, so eq. 7a binds at 1.98 V, -40 C at every C_H
       from 2 to 4 pF. An eq. 7b taken with T1 then moves no size, and the
       settling bench cannot see it. The bias current is 266 nA per unit
       instead of the 150 to 200 nA that phase 2 alone needs.
     - medium
     - Open. A triode gate voltage that does not follow the supply would
       narrow the spread, but it moves the phase-1 output common mode off
       VREF and changes the plan, so it needs the plan's review.
     - test_phase2_binds in tests/test_sizing.py, a strict xfail
       (``lincds:miss:phase1_binds``).
   * - E5
     - The PHI3 switch is a transmission gate at VREF. At ss, -40 C, 1.62 V
       it is nearly off, so its pole with C_H falls below the offset loop's
       bandwidth (ss_1v62_m40c_rclow). Read from the 0.42 um tables the
       0.84/0.15 um gate gave 3.1 MOhm and a ratio of 0.1. From its own
       0.84 um tables it gives 647 kOhm and 0.6, and one ngspice probe gives
       393 kOhm (E11), about 1, against the 3 asked.
     - high
     - Fixed. With the auxiliary gates at VTRI the transmission gate gave at
       most 183 kOhm, and the PHI3 switch is now the bootstrapped cell
       (T21), at most 6.0 kOhm by the tool and 5.6 kOhm on the switch bench.
     - test_hold_switch_pole_above_the_offset_loop in tests/test_sizing.py
       (the pole at least 383 times the loop's bandwidth) and Ron at VTRI on
       the switch bench in ``signoff run`` (doc/switch.rst).
   * - E6
     - The gm/ID tables were drawn at W = 5 um only. A 0.42 um device carries
       about a fifth less current per um, so the tool put A1/A3 at 68 where
       the extracted OTA showed 146 (ff, 1.98 V, -40 C, res high), and the
       phase-1 margin there was 0.72 instead of 1.5.
     - high
     - Fixed, and taken further by T22. The tables hold every unit width
       that the sizing draws, and the linear region is one surface for both
       directions. With the present sizes the tool predicts A1/A3 5.0 to
       9.8 % above the extracted bench at the CI corners (``lincds check
       ia``), and 29.0 against 29.3 at the binding corner, ff, 1.98 V,
       -40 C, res high (``signoff sim signoff/ia_pvt.toml ota``, one run
       outside CI).
     - test_narrow_triode_against_ngspice in tests/test_sizing.py, the points
       of ``lincds tables-check`` at every width and ``lincds check ia``.
   * - E7
     - The same spread puts eq. 3 at up to 5.1 times eq. 5 over the 25
       corners, and at 2.69 and 3.59 times at two CI corners (ss, 125 C and
       fs, -40 C), 19 to 24 uV. No triode size within the supply limit keeps
       it under twice eq. 5 at the CI corners with A1 at its target (a scan
       of the 14 sizes outside CI gave 2.62 as the least, at 8.05 uA of
       worst-case supply), so the offset-bound check at twice eq. 5 will fail
       the design itself, though the offset is far below the 2 mV row.
     - medium
     - Open. The sizing takes the least current and reports the ratio. The
       offset-bound check, built with R5, finds it on the bench at 2.71
       (ss, 125 C) and 3.69 (fs, -40 C), and the two corners are listed
       misses. The tracking triode bias of T19 is to narrow the spread.
     - ``lincds offset-bound ia`` in CI
       (``lincds:miss:offset_bound_ss_1v62_125c`` and
       ``lincds:miss:offset_bound_fs_1v62_m40c``).
   * - E8
     - The tool takes the drain of the reference's wide device at 0.6 V. A
       run with it at 1.0 V, about VDD - VSG at 1.62 V, gave 3 to 4 % more
       current.
     - low
     - Fixed. The tool takes the drain at VDD less the VSG of the pfet diode
       above it, as the bias block draws it.
     - tests/test_reference.py now runs the beta multiplier with that pfet
       mirror in ngspice and holds the tool within 5 % at each corner and
       2 % in the ratio of 125 C to -40 C.
   * - E9
     - The tool gave the OTA's GBW 2 to 9 % above the extracted bench at the
       CI corners. Three terms made it up: devices read from another width's
       table, the OTA's own drains and wiring (about 30 fF per output) left
       out of the load, and the mirror pole (1.8 to 3.4 MHz), which lowers
       the open-loop unity-gain frequency that the bench measures by 2 to 4 %
       (2.7 to 5.1 % by the tool's term).
     - medium
     - Fixed. Tables at every width (T22), the OTA's own capacitance as design
       inputs taken from the extracted OTA (0.035 pF per output, 0.07 pF per
       mirror node), and a mirror-pole term for the unity-gain frequency. The
       floors keep the GBW of eq. 8, since the closed loop crosses over far
       below the pole.
     - ``lincds check ia`` in CI, which fails beyond 20 %. After ``signoff
       run`` in the change that added the bootstrapped switch every figure
       lies within 10.0 % at the CI corners (doc/sizing.rst).
       test_mirror_pole_by_hand and test_unity_gain_frequency in
       tests/test_sizing.py, and the pole's phase margin against the bench's,
       within 2.5 degrees in the change before the bias block.
   * - E10
     - Over the 25 release corners the tool is within 14 % of the bench but
       beyond 5 % for 17 figures, at ss, -40 C and ff, 1.62 V, and A1 is
       11.6 % low at ss, 1.62 V, 125 C, res and cap low. At ss, -40 C the
       bench's ideal PTAT bias gives 5 to 7.5 % less current than the beta
       multiplier that the tool models.
     - low
     - None in the tool for the current, which test_reference.py holds to an
       ngspice beta multiplier within 0.7 %. The bias block replaces the
       bench's PTAT source. A1 and A3 at ss, 125 C, res low are not explained
       by the current and stay as a found weakness.
     - One run outside CI (``signoff sim signoff/ia_pvt.toml ota``), recorded
       in doc/sizing.rst. The run with the bias block and the sizes of the
       change that added the bootstrapped switch has every figure within
       15.3 % and A1 at ss, 1.62 V, 125 C, res low 6.1 % high. Its largest
       deviations are at ss, 1.62 V, -40 C, res low (A1 +14.3 %, A1/A3
       +15.3 %). The release configuration's check comes with the release run
       (``ia_pvt:*``).
   * - E11
     - The tool's Ron of a transmission gate near its dead zone reads high:
       647 kOhm for the 0.84/0.15 um VREF gate at ss, -40 C, 1.62 V, where
       one ngspice probe gives 393 kOhm. The linear region is taken through
       the tables' 60 mV steps, about three UT at -40 C, where a device near
       threshold is already saturated.
     - low
     - None. The transmission gates that this read are gone from the input
       and PHI3 paths. The tool's Ron of the bootstrapped switch reads 10 to
       22 % above its bench for the same reason, on the safe side.
     - The probe in doc/sizing.rst, and the tool against the switch bench in
       doc/switch.rst (``signoff run``, CI corners).
   * - E12
     - The phase-1 load left out the auxiliary gate that each output drives in
       phases 1 and 3 (M13, about 150 fF, and 33 to 46 fF of wiring), 6 to 7 %
       of the load. Phase 1 binds, so the margin at ff, 1.98 V, -40 C was
       about 1.41 instead of 1.5. The OTA bench's C_H copy holds the auxiliary
       gate through 1 TOhm and cannot show it.
     - high
     - Fixed in the tool. The phase-1 load holds M13's gate capacitance from
       the tables and 0.04 pF of wiring, which raised the bias current from 270
       to 279 nA. The bench's C_H copy and a comparison of its GBW with the
       tool's phase-1 GBW are not built.
     - test_aux_gate_loads_the_phase1_output in tests/test_sizing.py. The
       phase-1 half of the settling-floor bench is to measure it.
   * - E13
     - A listed miss holds its corner at any size: with
       ``lincds:miss:offset_bound_ss_1v62_125c`` listed, A1/A3 there could fall
       much further and both checks still pass. The same holds for a listed
       prediction row.
     - low
     - None in the checks. The pending reasons give the figure of each listed
       miss. The two offset-bound rows left with the tracking triode bias.
     - Reading of the pending list at each change.
   * - E14
     - With the triode gates at VTRI, A1/A3 hardly follows the width of the
       auxiliary pair, since gm13 is about I / (VG - VT) whatever its units.
       With ΔV3 of 0.1 mV and the sizes of the change that built the bias
       block, five times the units only halved A1/A3 (22.4 to 11.0 at tt on
       the extracted OTA), and eq. 3 stayed within 1.53 times eq. 5 at every
       CI corner, so the offset-bound check passed the planted mis-sized
       pair. With ΔV3 of 0.2 mV and the present sizes the faulted OTA gives
       A1/A3 of 9.1 at tt (22.6 without the fault), and eq. 3 reaches 2.28
       times eq. 5 there and 1.11 to 1.94 at the other CI corners, so the
       check would fail it at tt.
     - high
     - The fault is caught by the OTA's A1 row instead, because five times the
       units leave A1 at 2809 at ff, 1.98 V, 125 C and 11358 at ss, 1.62 V,
       125 C (faults check of ``signoff run``). The offset-bound check is not
       run on the faulted copy. It still guards A1/A3 against a mis-sized
       VTRI drop, which is now what sets it. The fault
       ``aux_pair_breaks_offset_bound`` gives the pair six times the triode
       length, which breaks the bound at every CI corner (3.5 to 75 times on a
       faulted copy outside CI), while eight and twelve times the units stay
       within 1.13 to 1.3 times at 125 C.
     - The faults ``aux_pair_five_times`` (spec:ota_a1) and
       ``aux_pair_breaks_offset_bound`` (``make offset-bound`` after the
       OTA's spec alone, signoff/ia_ota.toml) in signoff's faults
       check. One run of ``lincds offset-bound ia`` on the faulted copy,
       outside CI, with the sizes of the change that built the bias block
       (ratios 1.10 to 1.53). With the present sizes, eq. 3 was computed
       once outside CI from the faulted copy's A1 and A3 in the faults check,
       as the check computes it (ratios 1.11 to 2.28).
   * - E15
     - With triode units of 0.42/1 um the tool's small-signal mirror gain sits
       5.9 to 7.4 % above the ratio of the currents at -40 C. With the sizes
       of the change that built the bias block its A3 ran high there, 28.1 %
       at sf and 23.5 % at fs, 1.62 V against the extracted OTA, it predicted
       an A1/A3 spread of 1.45 over the 25 corners where the bench gave 1.73,
       and A1 at sf, 125 C about 11 % above the bench (20995 against 18898 at
       1.98 V). With the present sizes A3 at sf and fs, -40 C lies +3.7 and
       +0.9 % from the bench, and the tool predicts a spread of 1.47 where
       the bench gives 1.68, with its A1/A3 15 % above the bench's at ss,
       1.62 V, -40 C, res low.
     - high
     - Open. The cause in the tool's triode model is not found. The misses are
       listed with their figures.
     - ``lincds check ia`` in CI, where the rows
       lincds:miss:prediction_a3_sf_1v62_m40c and
       lincds:miss:prediction_a3_fs_1v62_m40c were met and dropped with this
       change (+3.7 and +0.9 %),
       test_mirror_gain_is_the_current_ratio_at_every_corner (a strict xfail,
       lincds:miss:mirror_gain_cold), and one run of ``signoff sim
       signoff/ia_pvt.toml ota`` outside CI (lincds:miss:ratio_spread_release).
       In that run A1 holds 2·10^4 at every release corner (25329 at least,
       sf, 1.62 V, -40 C), so lincds:miss:a1_release was met and dropped.
   * - E16
     - The NMOS cascode offset is a PTAT drop on RN, 0.37 to 0.38 V at 125 C,
       so at 1.62 V, 125 C the output range ends near 0.5 V at the bottom,
       where the tool and the bench's vtri_margin take 0.4 V. A probe of the
       extracted OTA of the change that added the bootstrapped switch, with
       one output held at VREF - 0.3 V and the other at VREF + 0.3 V, gave
       A1 of 15.8k at ss and 16.1k at sf (39.3k and 31.1k with the outputs
       at VTRI). The secant gain over the full swing was about 29.8k at ss in
       the probe of the change that built the bias block, inside the static
       error share. It has not been taken again.
     - medium
     - Open. A lower NMOS offset (about 0.20 V at 27 C leaves M5 enough
       VDS at 125 C) or a floor of the offset plus VDsat of M15 in the tool.
     - One probe outside CI, first run in the review of the bias block and
       run again on the extracted ota and bias of the change that added the
       bootstrapped switch (``lincds:miss:output_low_125c``). An OTA bench
       copy that holds A1 at VREF ± 0.3 V is to cover it.
   * - S17
     - A fixed boosted clock that reaches 1.32 V of input at ss, -40 C puts
       about 2 V across the gate at a 0.3 V input (plan's finding 17).
     - medium
     - Fixed. Only bootstrapped switches, whose gate rides on the input. Every
       device around the boosted nodes sits in a well of its own (n-well at
       TOP, p-well at BOT in a deep n-well), so no pair of terminals sees more
       than VDD once the edges have passed. At the edges it does, for tens of
       nanoseconds (doc/switch.rst, Limits).
     - The switch bench in ``signoff run``: vgs_max_v (G - IN at 0.3 V, at
       most 1.85 V at ff, 1.98 V, 125 C), row switch_device_voltage (1.000
       of VDD at every CI corner) and the printed row
       switch_device_voltage_edge (up to 1.132,
       ``lincds:miss:switch_edge_overstress``).
   * - S18
     - The charge of a C is frozen when PHI1 falls, 70 us after the rise, with
       the VREFI switch and the source in series, so 1.7 MOhm leaves
       2.6·10^-4 (plan's finding 18).
     - low
     - Fixed. The tool holds the sampling switch at its highest over the input
       range plus the VREFI switch under 1.4 MOhm at every corner, which
       leaves 1.5 MOhm with a 100 kOhm source.
     - The switch bench in ``signoff run``: row switch_series_ron (at most 1400
       kOhm, 16.2 kOhm measured) and tracking_ppm, the error of 5 pF charged
       through a 100 kOhm source and both switches as PHI1 would open (at most
       9.3 ppm, ff, 1.98 V, 125 C). test_series_ron_limit and
       test_switch_meets_the_series_limit_and_the_boost_ratio in
       tests/test_sizing.py.
   * - E17
     - On the extracted switch, OUT ran beside the trunks and tracks of G, P
       and CK, and the PHI3 switch left -2.3 fC on 2 pF as it opened, ten
       times the schematic's figure.
     - high
     - Fixed. The OUT trunk is the first beside the rings and the VSS trunk,
       and its tracks run between VSS shield tracks (lincds/layout/place.py,
       shielded). The wiring from OUT to G and P fell from 1.08 and 1.27 fF to
       0.27 and 0.51 fF.
     - Row switch_charge in ``signoff run`` (-0.048 to -0.298 fC) and
       test_bootstrap_out_tracks_lie_between_vss_shields in
       tests/test_layout.py.
   * - E18
     - The PHI3 switch left up to 0.171 mV on 2 pF at fs, -40 C, 1.62 V
       (0.149 mV since the transmission gate), above the 0.1 mV that the plan
       took for ΔV3. The dummy cancels the main device's charge less well at
       1.62 V than at 1.98 V.
     - medium
     - ΔV3 in design/ia.toml is now 0.2 mV, the bench's figure with room, and
       the row holds the bench to it. The tool re-sized the OTA with it: M11
       of two units instead of four, a VTRI drop of 160 mV, A1/A3 from the
       tool over 25 corners within 1.47 to 1.
     - Row switch_charge in ``signoff run``, ``lincds offset-bound ia`` in CI
       with the new α.
   * - E19
     - At sf, -40 C, 1.62 V the switch did not open for 12 us: MN3, driven from
       G, held P down against MP3 once MP3 had been lengthened to cut its
       leakage (8 nA at ff, 125 C, 569 ppm of tracking error).
     - high
     - Fixed. MP3 of 0.84/0.3 um against MN3 of 0.42/4 um opened at all 20
       process, supply and temperature ends in one schematic sweep, with at
       most 11 ppm of tracking error.
     - Row switch_opens in ``signoff run`` (the gate at most 0.6 uV 1 us
       after the edge). The bench's gate_off_v read 1.73 V with the failing
       sizes.
   * - W1
     - As CK falls, MN1 pulls BOT to VSS before MN5 has pulled G down, so MS
       and MN2 stay on for nanoseconds and IN is tied to VSS. A stiff input
       hides it. From 1 MOhm and 1 pF the PHI3 copy left up to -56.7 fC on
       2 pF, and the review's probe drew 92 to 197 fC from a stiff input.
     - high
     - Fixed. A transmission gate (MN6, MP4) cut IN from MN2 within the
       clock edge, which left -0.40 to -1.15 fC from the weak input. Since
       F27 the cascoded pair MN8 and MN9 pulls G down before anything else
       moves, and the gate, P and MN1 follow one to four inverter delays later.
     - Row switch_charge_ota in ``signoff run`` (F27).
   * - W2
     - The charge row is one switch's common-mode step, while the offset
       sees the difference between the two sides, near 1.4 fC per volt of
       level in the review's probe, about 0.09 mV.
     - medium
     - None. The budget takes the whole step as ΔV3 (0.2 mV), which is larger
       than the difference, so eq. 5 and the offset-bound check use a smaller
       α than the sides give, and the common-mode part is left to the CMFB.
       A two-switch bench with mismatch comes with the offset bench of the IA.
     - Row switch_charge in ``signoff run``; ``lincds offset-bound ia``.
   * - W3
     - The n-well at TOP and the p-well at BOT have no junction in the
       schematic or the extracted netlist. With the deep n-well diode model
       in their place the review's probe drew 0.9 nA from IN at 125 C (68 to
       88 ppm of tracking error, 113 to 141 mV of gate droop), and with CK
       high for 1 ms the switch turned off.
     - medium
     - Fixed in the bench. The layout generator reads the wells' areas and
       perimeters from the GDS (``lincds wells``), and every copy of the
       switch bench gets the leakage and capacitance that the kit's diode
       models give for them. At 125 C that is about 98 pA at BOT, 27 pA at
       TOP and 22 pA at X, far below the probe's 0.9 nA. The models
       themselves stop ngspice's transient, so the bench takes their
       operating point (``lincds:miss:well_diode_transient``).
     - Rows switch_tracking and switch_gate_end in ``signoff run`` (gate
       level at the end of 78.5 us, at least 0.85 VDD).
   * - W4
     - With CK high while VDD comes up, CB is never charged and the switch
       stays nearly off until CK has been low once.
     - low
     - Stated in doc/switch.rst as a rule for the clock generator.
     - None yet. It comes with the IA's start-up bench.
   * - W5
     - The stress window left out 1 us after each edge while the excursions
       last about 10 ns, and the doc put P, BOT and TOP a few hundred
       millivolts beyond the rails where the data shows P at most 37 mV above
       VDD.
     - low
     - Fixed. The window is 50 ns before to 200 ns after each edge, and the
       doc says what the data shows. The ratio stays printed to 0.1 %, the
       simulator's relative tolerance, which hides the 0.04 % of the settled
       figure above VDD.
     - test_stress.py; row switch_device_voltage in ``signoff run``.
   * - W6
     - doc/ota.rst and the release rows still gave the OTA of four triode
       units, and doc/bootstrap_layout.rst a deep n-well distance of 21 um
       where the GDS gives 24.6 um.
     - low
     - Fixed. The figures are renewed from the runs on the new sizes.
     - The runs named in each document.
   * - W7
     - The sizes file dropped the VREF and plate switch groups and their
       dummies, and the VREFI switch went from 0.84 to 0.42 um, without a
       note.
     - low
     - The plain VREFI and VREF switches are sized for charge injection with
       the IA. The sizes keep only the VREFI switch, which the switch bench
       uses, and the tool still reports the 0.84/0.15 um VREF gate.
     - None yet. It comes with the IA sheet.
   * - F27
     - As CK fell, the transmission gate's pfet stayed on at the top of the
       range while the clock, coupled onto BOT and its neighbours, pulled
       them down, and IN refilled them while MS was still closed. From a
       model of the OTA output the cell left -3.23 fC on 2 pF at VDD - 0.3 V
       and -0.50 fC at VTRI at tt (one plain deck on the extracted cell of
       b84883f, doc/switch.rst), and the review's S/H error was 0.98 mV.
     - high
     - Fixed. CK drives only the cell's first inverter. The cascoded pair
       MN8 (gate at VDD, in a p-well of its own tied to X) and MN9 (gate on
       CKB) pulls G to VSS first, and MP5 holds X at VDD while the switch is
       on. One inverter delay later the transmission gate's nfet opens and MP3
       lifts P, then its pfet opens and MN1 with MN10 pull BOT down. The
       trunks and tracks of IN and Y sit between quiet wires. The same plain
       deck gives -1.16 fC and -0.21 fC on the new cell, and weak and stiff
       inputs now differ by at most 0.112 fC at VTRI on the bench, because
       the OTA's node takes what BOT and Y draw before MS is off (V5).
     - Rows switch_charge_ota (binding, VTRI from the phase-1 model) and
       switch_charge_low, _mid, _high and switch_held_* (printed) in
       ``signoff run``. The S/H's sampling-error row comes with the S/H.
   * - F29
     - Every bootstrapped switch that an OTA output drives restarts its BOT
       and boosted nodes from VSS when it closes, and the OTA recharges them.
       The phase loads left it out.
     - medium
     - Fixed for the PHI3 switches. design/ia.toml records the charge from
       the switch bench (91.4 fC at VTRI at tt, with the well junctions), and
       the tool adds it as 0.124 pF per side to the phase-1 load in eq. 7a
       and 8. The S/H's switch enters phase 2 with the S/H. The tool has no
       CMFB step yet, so it enters that with the CMFB.
     - Rows switch_closing_* (printed) in ``signoff run``; the sizing report's
       closing-load row at every corner;
       test_phase1_load_holds_the_closing_switch in tests/test_sizing.py.
   * - V1
     - The S/H's switches close onto the OTA outputs in phase 2 and draw
       127 fC at 0.99 V and 236 fC at 1.68 V (ff, 1.98 V, -40 C, res high),
       about 0.135 pF per side, which the phase-2 load leaves out. The review's
       probe put the least phase-2 margin near 1.46 against 1.5. The tool has
       no CMFB step to count it in.
     - high
     - Open. The term comes with the S/H's sizing, and the CMFB step with the
       CMFB (lincds:miss:sh_switch_phase2_load).
     - The sizing report's phase-2 load, and the IA's transient bench with
       the S/H cell as its load.
   * - V2
     - With P lifted on CKE, four stages after the pair, the pair dragged TOP
       through MP2 at every opening. At 0.3 V TOP fell to 0.87 V below VDD,
       forward-biasing MP1's drain to its n-well (11.5 fC at tt, 80 fC at ff,
       125 C), and BOT fell 0.64 V below VSS. The doc placed this at the top
       of the range.
     - medium
     - Fixed in part. MP3 and MN4 now switch on CKD, one stage after the pair.
       TOP still falls up to 0.58 V below VDD at 0.3 V (ff, 125 C), 0.29 V at
       VTRI, and the doc says so (lincds:miss:switch_well_forward).
     - Printed row switch_well_forward in ``signoff run``.
   * - V3
     - At the closing edge MP5 lifts X and MN8 passes it to G, so MS and MN2
       conduct before TOP is connected, and between CKD rising and CKDB
       falling the transmission gate and MN7 tie IN towards VSS (17 to 51 fC).
       The doc said IN is never tied to VSS.
     - low
     - None in the circuit. The charge leaves IN at the closing edge and is
       part of the closing charge that the tool counts, and the held sample
       does not see it. The doc now states the order.
     - Rows switch_closing_* in ``signoff run``.
   * - V4
     - The held rows are per side at 0.3 V and VDD - 0.3 V against 0.59 mV, the
       S/H's differential budget, while the S/H works at VREF +- 0.3 V. The
       review's copies there gave at most 0.385 mV differential.
     - medium
     - None here. The rows are printed, as the issue asked, and the S/H's
       sampling-error row holds the differential error at its own levels.
     - The S/H's sampling bench.
   * - V5
     - The doc said nothing moves BOT or Y before MS is off. BOT falls 170 to
       360 mV first, and IN gives 0.3 to 2.3 fC through the transmission gate.
       Stiff and weak inputs still differ by at most 0.112 fC, because the OTA's
       node takes that charge with a dip of a few millivolts.
     - low
     - Fixed in doc/switch.rst and row F27.
     - Rows switch_charge and switch_charge_ota in ``signoff run``.
   * - V6
     - The closing load is one secant at tt (Q/V = 0.124 pF), while the
       closing charge rises 159 to 186 fF per volt, and the doc said 130.
     - low
     - The secant is kept, because the nodes restart from VSS at every closing
       and the loop settles the whole charge. The doc gives the slope.
     - test_phase1_load_holds_the_closing_switch.
   * - V7
     - The phase-1 model put the auxiliary gate (about 0.055 pF) on the OTA
       side of the PHI3 switch, where it sits beside C_H.
     - low
     - Fixed. ota_output_phase1_pf leaves it out (0.635 pF).
     - test_ota_output_model_by_hand.
   * - V8
     - The well stand-in is not needed: a plain level-1 diode with the kit's
       parameters runs the whole bench.
     - low
     - None. That would copy the kit's model card into the project, which our
       rules exclude, so the kit's own models give the figures through the
       operating-point run (lincds:miss:well_diode_transient).
     - The switch bench's well probes.
   * - V9
     - doc/switch.rst named a release-corner run that did not exist, and
       design/ia.toml still gave the ΔV3 step as 0.149 mV.
     - low
     - Fixed. The 25-corner run is recorded in doc/switch.rst, and the
       comment gives the new step.
     - ``signoff sim signoff/ia_pvt.toml switch``, outside CI.
   * - O1
     - Under mismatch at -40 C the offset loop of some dies runs out of
       range, and the 5 mV budget counts only the input pair.
     - high
     - Open, no circuit change yet.
     - The IA's Monte Carlo, not built (ia:spec:offset*).
   * - T19
     - A1/A3 spreads from 4.7 to 42.4 over the 25 corners with the triode
       gates at VREF = VDD/2, so phase 1 binds and eq. 3 exceeds twice eq. 5
       at two CI corners.
     - high
     - Fixed. The triode gates go to VTRI from the bias block, MT (a copy of
       M11) on one unit of current plus a PTAT drop that the tool chooses
       (160 mV at 27 C with ΔV3 of 0.2 mV). The tool gives A1/A3 from 20.1
       to 29.6 over the 25 corners (1.47 to 1), eq. 3 at most 1.38 times
       eq. 5, and phase 2 binding at every corner (``make sizes``). Since F29
       the PHI3 switch's closing charge loads phase 1, and eq. 7a binds at
       ff, 1.98 V, -40 C, res high by a hair (``lincds:miss:phase1_binds``).
     - The sizing report (VTRI and A1/A3 at all 25 corners),
       test_vtri_meets_its_targets_at_every_corner and test_phase2_binds in
       tests/test_sizing.py, and on the extracted OTA in CI ``lincds
       offset-bound ia`` (1.13 to 1.36 times the bound) and ``lincds check
       ia`` (A1/A3 20.3 to 25.2 at the CI corners, doc/ota.rst).
   * - T21
     - The PHI3 switches sit at mid-supply, where a transmission gate is off at
       the slowest corner, so its pole with C_H fell to 0.1 of the offset
       loop's bandwidth.
     - high
     - Fixed. The PHI3 switches are the bootstrapped cell with its dummy on
       the C_H side. The dummy's gate is P, which rises after G has fallen, and near
       VTRI it takes up most of the main device's charge. Its common-mode part
       is left to the CMFB, and the budget takes the whole step as ΔV3.
     - The switch bench in ``signoff run``: Ron at VTRI (at most 5.6 kOhm,
       ss, 1.62 V, 125 C), row switch_charge (at most 0.298 fC into 2 pF,
       fs, 1.62 V, -40 C, against the 0.4 fC of ΔV3 = 0.2 mV), and
       test_hold_switch_pole_above_the_offset_loop in tests/test_sizing.py
       (the pole at least 383 times the loop's bandwidth). The phase-1
       settling-floor runs and the offset bench come with the IA.
   * - T25
     - A VTRI diode of one 0.42/8 unit puts VTRI 0.05 to 0.1 V higher than a
       copy of M11 and A1/A3 up to 34.8, where phase 1 binds again.
     - medium
     - Fixed. MT is a copy of M11, the same units and length from the same
       sizes group, so it follows the triode choice of the sizing.
     - The sizing report gives VTRI, A1/A3 and the binding floor at every
       corner. test_vtri_is_the_diode_and_the_drop in tests/test_sizing.py
       and the hand calculation of doc/bias.rst (0.685 V against 0.686 V on
       the bench at tt, with the sizes of the change that built the bias
       block, not taken again for two units of MT).
   * - T22
     - The tables served only their own width bins, while the OTA draws
       units of 2, 4, 5 and 8 um that were read from the 5 um table. Tool
       against bench differed by up to 14 % in A1 and 18 % in GBW.
     - medium
     - Fixed. A table at every unit width that the sizing draws (189 tables,
       7.3 minutes on two cores in a quiet run), and a lookup at any other
       width is refused
       with its model bin named (doc/gmid.rst). The 8 um pfet's table is poor
       between grid lengths 4 and 8 um (gm/gds 18 % high at 5 um in weak
       inversion), where the sizing draws nothing.
     - test_a_width_without_its_own_table_is_refused (tests/test_gmid.py),
       test_a_width_without_a_table_is_refused (tests/test_sizing.py), the
       width points of ``lincds tables-check`` and ``lincds check ia`` in CI;
       test_pfet_8um_between_grid_lengths, a strict xfail
       (``lincds:miss:table_pfet_w8_between_lengths``).
   * - T23
     - The shorting switch's body bias reaches 1.32 to 1.68 V, beyond the
       tables' 1.2 V, so its Ron was taken at the table's edge.
     - low
     - Fixed. The body-bias axis ends at VDD - 0.3 V at each supply, and the
       sizing report has no point taken at a table's edge.
     - test_body_bias_axis_reaches_the_input_range (tests/test_tables.py), the
       VSB = 1.4 V point of ``lincds tables-check`` and ``make sizes`` in CI.
       At VDD - 0.3 V the tool's Ron of the bootstrapped switch is 4 to 22 %
       above the switch bench in ``signoff run`` (3.64 against 3.26 kOhm at
       tt, doc/switch.rst).

Probe runs for the second review
--------------------------------

The figures for S1 and S2 come from a probe deck run once outside CI, on the
kit models with one thread per run. The deck is not in the repository unless
it is added later.

S1 uses the schematic OTA with the bias of the open-loop bench. The auxiliary
gates are first settled with the loop closed and then held on DC sources, as
they are in phase 2. We measured the output CM gain to the input CM (Acm) and
the output CM conductance per side (g_cm) at 1 mHz, where both are flat. In
phase 2 the OTA inputs see C (0.5 pF) to the output and 0.1 to 0.2 pF of
parasitic to ground, because the shorted input plates float. That gives a CM
feedback factor of 0.71 to 0.83. The growth over phase 2 is exp((Acm·β - 1)
g_cm · 45 us / 2.8 pF), and a transient of the same circuit, started from a
10 mV output CM step, was run alongside.

.. list-table::
   :header-rows: 1

   * - Corner
     - Acm
     - g_cm per side
     - CM loop gain
     - Growth per phase 2, hand
     - Growth per phase 2, transient
   * - tt, 1.8 V, 27 C
     - 27.5
     - 0.20 nS
     - 19.6 to 22.9
     - 1.06 to 1.07
     - 1.058 to 1.067
   * - ss, 1.62 V, 125 C
     - 45.8
     - 0.23 nS
     - 32.7 to 38.2
     - 1.12 to 1.15
     - 1.115 to 1.134

Note that the growth depends on the step. At ss, 125 C (0.15 pF parasitic) a
step of +0.2 V grows 1.18 times in one phase 2, +0.3 V grows 1.30 times and
+0.4 V ends at 1.59 V, near VDD. A step of -0.7 V shrinks to 0.85 of its size,
because the sink leaves saturation. Between phases 2 the only correction is
charge sharing of the 2.2 pF hold capacitance with about 0.35 pF reset to VREF,
which keeps 0.86 of the error. Per period that gives 0.91 at tt and 0.96 to
0.98 at ss for small errors, so recovery takes 10 to 50 periods. A hold value
more than about 0.2 V above VREF grows from period to period at ss, 125 C and
ends at the upper rail. By the same per-period steps, a power-up with the hold
capacitors at 0 V recovers at both corners, slowly.

S2 uses one transmission gate (nfet and pfet, W/L 0.42/0.15 or 1/0.15,
bodies at VSS and VDD, gates fully on) at ss, -40 C, 1.62 V, with 1 mV across
it. The time constant is taken with 5 pF.

.. list-table::
   :header-rows: 1

   * - Input CM (V)
     - Ron, 0.42/0.15
     - tau, 0.42/0.15
     - Ron, 1/0.15
     - tau, 1/0.15
   * - 0.30
     - 4.2 kOhm
     - 21 ns
     - 1.3 kOhm
     - 6.5 ns
   * - 0.50
     - 9.9 kOhm
     - 49 ns
     - 2.6 kOhm
     - 13 ns
   * - 0.81
     - 3.77 MOhm
     - 18.8 us
     - 343 kOhm
     - 1.7 us
   * - 1.00
     - 241 kOhm
     - 1.2 us
     - 152 kOhm
     - 0.76 us
   * - 1.10
     - 68 kOhm
     - 0.34 us
     - 34 kOhm
     - 0.17 us
   * - 1.32
     - 22 kOhm
     - 0.11 us
     - 8.9 kOhm
     - 45 ns
   * - peak
     - 4.48 MOhm at 0.83 V
     - 22.4 us
     - 1.21 MOhm at 0.875 V
     - 6.0 us

The 0.42/0.15 gate leaves only 3.5 time constants in PHI1D at its peak, about
3 % of the step. The dead zone sits at mid-supply, where both devices are
barely on, and not near 1.0 V as the case assumed, so a bench at VDD/2 would
see it. The 1/0.15 gate leaves 13 time constants.
