Design equations
================

The sizing tool stands on the design equations of *Micropower High-Performance SC
Building Block for Integrated Low-Level Signal Processing*, section II. They are
in lincds/equations.py, in SI units (volts, seconds, hertz, farads, siemens and
kelvin), and every function refuses an argument that is not a finite positive
number where one is needed, an ε outside (0, 1), a slope factor n or a noise gain
below 1 and a signal above half the sample rate. Offsets are 3-sigma magnitudes.
Where Table I of the paper gives the figures, tests/test_equations.py recomputes
them, and every equation also has a hand calculation or a second computation
there. The figures below come from those tests.

Note that the transcription of Table I names the 0.40 pF capacitor a·C and the
4.00 pF one C, which contradicts a gain of 10. We read them the other way round
(a·C = 4.00 pF, C = 0.40 pF), which gives a = 10 and the printed total of
2 (4.00 + 0.40 + 8.30) = 25.4 pF. The table's "I.A. gain α" is the gain a.

Offset cancellation
-------------------

In phases 1 and 3 each output drives its own auxiliary gate. The outputs settle
at (A1/A3)(Voff1 + ΔV1), the auxiliary gates hold that on C_H, and the main
input is left with (Voff1 + ΔV1)/A3. The charge ΔV3 that the PHI3 switches leave
on C_H adds (A3/A1)ΔV3. With α = (Voff1 + ΔV1)/ΔV3 (eq. 4), the offset after the
CDS is eq. 3:

.. math::

   V_{os,eq} = \left(1 + \frac{1}{a}\right)
   \left[\frac{V_{off1} + \Delta V_1}{A_3} + \frac{V_{off2} + V_{off3}}{A_1}
   + \frac{A_3}{A_1}\,\Delta V_3\right]

Its minimum over A3 lies at A3 = sqrt(α A1). There the first and last terms are
equal, and the paper's bound (eq. 5) is their sum:

.. math::

   V_{os,eq} = 2 \sqrt{\frac{(V_{off1} + \Delta V_1)\,\Delta V_3}{A_1}}

As printed, eq. 5 leaves out the factor 1 + 1/a of eq. 3 and the buffer and
auxiliary offsets (Voff2 and Voff3, and our OTA has no buffers). With those at
zero the minimum of eq. 3 is 1 + 1/a times eq. 5, which the offset-bound check
must keep in mind when it compares the two. Eq. 6 then gives the auxiliary pair's transconductance
for the chosen A1/A3, with γ the ratio of the transconductances of M13 and M8:

.. math::

   \frac{A_1}{A_3} = \frac{g_{m1}}{n\,g_{m13}}\,(\gamma + 1)

``equivalent_offset``, ``alpha``, ``optimum_a3``, ``offset_bound``,
``gain_ratio`` and its inverse ``aux_transconductance`` are these equations.

Settling
--------

The clock is described once, in the [clock] table of design/ia.toml, and
lincds/clock.py reads it. PHI2 rises at 0, and PHI1, PHI3 and PHI1D rise together
one gap later and fall in that order. The reader refuses phases that overlap, a
phase as long as the period or no longer than its two edges, and falls out of
order or less than one edge apart.

.. list-table::
   :header-rows: 1

   * - Phase
     - Rises at
     - Width
     - Duty
   * - PHI2
     - 0
     - 45.0 us (T2)
     - 36 %
   * - PHI1
     - 46.0 us
     - 70.0 us (T1)
     - 56 %
   * - PHI3
     - 46.0 us
     - 78.0 us
     - 62 %
   * - PHI1D
     - 46.0 us
     - 78.5 us
     - 63 %

The period is 125 us and the edges are 10 ns, which leaves 0.5 us between the
fall of PHI1D and the next PHI2. In phase 1 the offset loop has a noise gain of
1 + A1/A3 and settles in T1 (eq. 7a). In phase 2 the charge transfer has a
noise gain of 1/β, 1 + a in the paper, and settles in T2 (eq. 7b):

.. math::

   GBW_{min,1} = \frac{1 + A_1/A_3}{2\pi T_1} \ln\frac{1}{\epsilon_1}
   \qquad
   GBW_{min,2} = \frac{1/\beta}{2\pi T_2} \ln\frac{1}{\epsilon_2}

``gbw_min_phase2`` takes 1/β rather than a, because the OTA's input capacitance
raises it above 1 + a (to about 12 in the plan). ``gbw_floors`` takes both times
from the clock, so no caller picks the phase. With A1/A3 = 20 and ε1 = 1 % it
gives 219.9 kHz for phase 1, and with 1/β = 11 and ε2 = 0.13 % it gives
258.5 kHz for phase 2. Taking T1 for phase 2 would give 166 kHz. GBW against load is eq. 8, GBW = gm/(2π C_load), and
``settling_error`` is the inverse of eq. 7a and 7b, the error left after a time
at a given GBW and noise gain.

Slew
----

Eq. 9 is the least slew rate, with V_ampl the output swing peak to peak and BW
the closed-loop bandwidth of the phase (GBW over the noise gain). Eq. 10 is the
slew rate of a weak-inversion input pair at a given GBW, with T in kelvin:

.. math::

   SR_{min} = \left[1 - \cos\frac{2\pi f}{F_s}\right] \frac{V_{ampl}}{2}\, 2\pi\,BW
   \qquad
   SR = \frac{4\pi n k T}{q}\,GBW

Table I recomputed
------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Paper
     - Recomputed
     - Test in tests/test_equations.py
   * - α, eq. 4 from 15 mV and 5 mV
     - 3
     - 3
     - test_table1_alpha
   * - A3 at the optimum, from A1 = 36000
     - 330
     - 328.6
     - test_table1_optimum_gains
   * - A1/A3
     - 110
     - 109.5
     - test_table1_optimum_gains
   * - equivalent offset, eq. 5
     - under 100 uV (Table IV)
     - 91.3 uV
     - test_table1_offset_under_100_uv
   * - equivalent offset, eq. 3 at A1 = 36000, A3 = 330, a = 10
     -
     - 100.4 uV
     - test_table1_offset_of_eq3_at_the_printed_gains
   * - a·C / C and total capacitance
     - 10 and 25.4 pF
     - 10 and 25.4 pF
     - test_table1_capacitors
   * - least slew, eq. 9 (650 Hz, 8 kHz, 4 V peak-to-peak, 420 kHz / 11)
     - 65 mV/us
     - 61.2 mV/us
     - test_table1_slew
   * - slew of the weak-inversion pair, eq. 10 (420 kHz, n = 1.4, 300 K)
     -
     - 191 mV/us
     - test_table1_slew
   * - charge-transfer inaccuracy ε
     - 0.13 %
     - not reproduced
     - test_table1_epsilon (strict xfail)

The design offset of under 100 uV (Table IV) holds for the eq. 5 bound. Eq. 3
at the printed gains is 10 % higher, by its factor 1 + 1/a, and lies just above
100 uV.

The output amplitude of eq. 9 is the 4 V peak-to-peak output of section III,
since Table I gives none. Eq. 9 then asks for 61 mV/us, just under the 65 mV/us
of the table, while eq. 10 gives the pair about three times that.

ε of 0.13 % does not follow from the table's own values, and the test stays in
as the listed miss lincds:miss:table1_epsilon.

.. list-table::
   :header-rows: 1

   * - Reading
     - ε
   * - eq. 7b inverted at 420 kHz and T2 = 45 us (36 % of 125 us)
     - 0.0020 %
   * - the same with a noise gain of a instead of 1 + a
     - 0.0007 %
   * - static error (1 + a)/A1
     - 0.031 %
   * - slewing a 2 V step (half the 4 V peak-to-peak output) at 65 mV/us,
       then settling by eq. 7b
     - 0.164 %

The slewing reading comes closest, but only with a step that the table does not
give, and it crosses 0.13 % only at 1.93 V. Read the other way, eq. 7b with
ε = 0.13 % asks for 259 kHz, so the table's 420 kHz would stand 1.62 times above
its floor. We take
ε = 0.13 % as the design's settling target, as the plan does, and not as a
figure derived from the table.

Second computations
-------------------

The equations that the sizing leans on are also computed a second way, tightly
enough to catch a factor of 2 or a swapped T1 and T2. The times are compared
with 45 us and 70 us as written in the clock table, and the GBW comes from the
clock through ``gbw_floors``.

* The minimum of eq. 3 over A3, found by scipy (bounded search in log A3) at
  three sets of A1, offsets and gain, equals 1 + 1/a times eq. 5 within 10^-6,
  and lies at sqrt(α A1) within 0.1 % (test_eq5_is_the_minimum_of_eq3).
* Eq. 7b and 8 against a circuit: one side of phase 2, with 5 pF from the OTA
  input to the shorted input plate, 0.5 pF feedback, 2.8 pF load and an OTA of
  gm, integrated by scipy from the charge step. gm is set from eq. 7b and
  eq. 8, with the load of eq. 8 taken as C_L plus a·C in series with C. The
  output is within 0.13 % at 1.002 T2, a little late because the first step
  feeds through C the wrong way, and the test holds it within 1 % of 45 us
  (test_eq7b_and_eq8_against_the_phase2_circuit).
* Eq. 7a against the offset loop: one output node with gm1, its output
  resistance and the auxiliary transconductance A3 / r_out. It reaches 1 % at
  T1 times (A1/(1 + A3))/(1 + A1/A3), which is 0.95 at A1 = 2·10^4 and
  A3 = 1000, so eq. 7a is 5 % conservative there (test_eq7a_against_the_offset_loop).
* Eq. 6 and eq. 8 have hand calculations (test_gain_ratio, test_gbw_from_load).
* Eq. 10 against the pair itself: a tail of 0.3 uA into 2.8 pF slews at
  I/C, and eq. 10 at the GBW of gm = I/(2 n kT/q) gives the same
  (test_slew_weak_inversion_from_the_pair).
