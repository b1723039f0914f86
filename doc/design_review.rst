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
second reading of the plan added three cases, found without simulation (issue 8,
Cases from a second review of the plan). We probed S1 and S2 once in ngspice. Writing
the reference's equations as code and recomputing its Table I (doc/equations.rst)
added E1 to E3, and the sizing tool (doc/sizing.rst) E4 to E8. Every one is a row
below, R1 to R9, S1 to S3 and E1 to E8.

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
       the five CI corners (doc/ota.rst). The gain bench at ss 1.62 V 125 C
       and both -40 C corners comes with the IA transient bench, and A1 in
       the prediction check with the sizing tool
       (``lincds:review:a1_gain_corners``).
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
       and holds the margin at the worst (test_every_floor_holds_its_margin_at_every_corner
       and test_binding_floor_in_both_orders in tests/test_sizing.py). The
       GBW prediction check and settling at sf and fs, -40 C come later
       (``lincds:review:worst_corner_gbw``).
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
       its predicted current to a beta multiplier run in ngspice.
   * - R5
     - A mis-sized auxiliary pair raises the offset bound 7 to 60 times but
       stays below the 2 mV row, so its planted fault would pass.
     - high
     - The offset-bound check computes eq. 3 from the simulated A1 and A3 at
       each corner and fails above twice the eq. 5 bound.
     - Comes with the offset-bound check and its fault: unit cases just
       inside and just past the factor, and a missing or garbled A3
       (``lincds:review:offset_bound_cases``).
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
       (doc/sizing.rst, 70.5 uV at tt and 96.4 uV at worst). The noise bench
       that is compared with them comes later (``lincds:review:noise_terms``).
   * - R9
     - At sf, -40 C, 1.62 V a VREFI of 0.45 V leaves the tail 0.05 to 0.09 V
       and it drops into triode.
     - medium
     - VREFI is PTAT, at most 0.33 V at -40 C, and the tool derives the
       window at every corner from the tables.
     - The OTA bench prints tail Vsd and the VREFI window at sf and fs, -40 C
       (doc/ota.rst), and the sizing tool places VREFI at least 50 mV inside
       the window at every corner, with test_vrefi_window_limit at both
       edges.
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
       input common-mode range, so the 5 pF input is not fully sampled.
     - high
     - Not built yet. Each input-side switch must keep Ron below 2.36 MOhm
       (5 pF, 0.13 % in the 78.5 us of PHI1D) from 0.3 V to VDD - 0.3 V at
       ss, -40 C, 1.62 V. The phase-2 shorting switch sees about 2.5 pF in
       45 us, which gives 2.7 MOhm.
     - Probe run below (dead zone at 0.79 to 0.88 V for 0.42/0.15 devices).
       Comes with the switches: gain, settling and CMRR at several input
       common modes, 0.8 to 0.9 V among them, printing the worst
       (``lincds:review:input_cm_range``).
   * - S3
     - If the start-up circuit never frees the beta multiplier, the final
       value taken from the same run is the leakage, so the start-up row
       passes a dead chip.
     - high
     - Not built yet. The startup bench takes the final current from a
       separate run forced into the conducting state, and fails when either
       VDD ramp (10 us, 1 ms) ends more than 10 % from it.
     - Comes with the bias block and its startup bench
       (``lincds:review:startup_final_value``).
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
       tests/test_equations.py. The check itself comes with the prediction
       check (``lincds:review:offset_bound_cases``).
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
     - test_limits_past_the_edge in tests/test_sizing.py. At worst 5.0 uV
       is left (ff, 1.98 V, -40 C, res and cap high).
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
       it is nearly off (3.1 MOhm for 0.84/0.15 um, and ngspice gives the
       same order), so its pole with C_H falls to 0.1 of the offset loop's
       bandwidth (ss_1v62_m40c_rclow).
     - high
     - Open. The PHI3 switches need the bootstrapped cell of the input
       switches, or another way to conduct at mid-supply at the slow corner.
     - test_hold_switch_pole_above_the_offset_loop, a strict xfail
       (``lincds:miss:hold_switch_pole``).
   * - E6
     - The gm/ID tables were drawn at W = 5 um only. A 0.42 um device carries
       about a fifth less current per um, so the tool put A1/A3 at 68 where
       the extracted OTA showed 146 (ff, 1.98 V, -40 C, res high), and the
       phase-1 margin there was 0.72 instead of 1.5.
     - high
     - Fixed. The tables hold a second width of 0.42 um, and each device is
       looked up at the nearest width, and the linear region is one surface
       for both directions. The tool now predicts A1/A3 within 3 % of the
       extracted bench at the CI corners, within -8 to +5 % over all 25, and
       42.4 against 41.8 at the binding corner.
     - test_narrow_triode_against_ngspice in tests/test_sizing.py, the
       narrow points of ``lincds tables-check`` and the comparison in
       doc/ota.rst.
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
       offset-bound check and its planted fault must face this when they are
       built, and the triode gate voltage of E4 would narrow the spread.
     - Comes with the offset-bound check (``lincds:offset_bound``).
   * - E8
     - The tool takes the drain of the reference's wide device at 0.6 V. A
       run with it at 1.0 V, about VDD - VSG at 1.62 V, gave 3 to 4 % more
       current.
     - low
     - The bias block must hold that drain near 0.6 V, or the tool must
       follow its topology.
     - Comes with the bias block and its benches.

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
