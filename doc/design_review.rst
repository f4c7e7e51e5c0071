Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through the plan by hand from the kit's model parameters and simulated nothing.
A second set of cases came later from another reading of the plan and the specification. This
table keeps each finding, its fix, and the test or run that covers it. The last column says
whether that test has run, and where its result is recorded.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 20 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run
   * - R1
     - Isolated p-wells tied to each diode's source put a well junction in antiparallel with the
       diode. At tt, -8 dBm and a 1.35 V rail each of D2 to D4 blocks 0.7 to 0.9 V and the junction
       leaks more than the forward current, so the rail stalls near 0.6 V.
     - serious
     - Each p-well on its diode's anode. D2 in its own deep n-well on N2, D3 and D4 in one deep
       n-well on VRAIL, D1 in the substrate. The kit's pw2dn and ps2dn diodes are in the schematic.
     - efficiency and regulation rows, stress scan with well diodes, reverse-charge run
     - RESULT_R1
   * - R2
     - VREF near 0.5 V from an lvt diode just above threshold drifts -5.3% at 70 C (ff) and +3.3%
       at 0 C (ss) from its 27 C trim.
     - serious
     - The lvt diode is biased at its zero-TC current density, so VREF is 0.65 to 0.70 V and the
       feedback factor is near 0.56.
     - function and vout_error rows at ss_cold and ff_hot, VREF temperature sweep
     - RESULT_R2
   * - R3
     - The clamp's knee cannot fit its window. The shunt alone needs about 0.5 V of gate swing
       from 1 uA (ff_hot) to 3 mA (ss_cold), more than the 0.45 V window.
     - serious
     - Gain at the sense node. See also S1, which shows that the sink alone gives none.
     - stress row, clamp DC bench at ff_hot and ss_cold
     - RESULT_R3
   * - R4
     - A 300-cycle RF run lasts 333 ns and cannot move the regulator, so a run started at
       VOUT = 1.20 V reads about 0% whatever the reference does.
     - serious
     - Every RF bench starts from the whole circuit's operating point with the rail set and RF
       off, checks that the reference runs there, and prints no figure when the run is not steady.
     - planted fault of a reference diode four times too wide against function_typical; pytest
       cases of the steadiness test
     - RESULT_R4
   * - R5
     - An OTA gain range of 30 to 40 dB fails phase margin at 40 dB (ss_cold, 10 uA) and load
       error at 30 dB (70 C).
     - serious
     - Tail of about 400 nA, pass gate capacitance at most 50 fF, gain 33 dB (ff_hot) to 37 dB
       (ss_cold), trim chosen at 5 uA.
     - phase_margin row at every corner and rail end, vout_error row at both loads
     - RESULT_R5
   * - R6
     - A pfet_01v8 pass device has no gate drive at ss_cold and a 1.35 V rail, so it gives less
       than the 10 uA load and the loop has no crossover.
     - serious
     - pfet_01v8_lvt pass device, with its leakage checked at ff_hot and 1.95 V.
     - phase_margin row at ss_cold and 1.35 V, DC dropout run
     - RESULT_R6
   * - R7
     - Start-up was judged only at 10 uA. At no load an overshoot falls back only through the
       divider current and stays out of band for about 250 us at ff_hot.
     - serious
     - The startup row runs at 0 and 10 uA, and VREF reaches the OTA through a soft-start
       low-pass of about 20 us.
     - startup row at both loads
     - RESULT_R7
   * - R8
     - Trim switches gated from the rail make the line error depend on the rail, by 0.4 to 0.6%
       when RF sets the rail away from the trim rail.
     - moderate
     - Switch on-resistance at most 0.5% of its segment at ss_cold with a 1.35 V gate.
     - vout_error row at -8 and +10 dBm, trim step table
     - RESULT_R8
   * - R9
     - The CPU count left out the planted faults and the bisections.
     - moderate
     - Faults aim at short rows, bisections start from narrow brackets, and the CI wall time is
       recorded for each configuration.
     - CI wall time in the README
     - RESULT_R9
   * - R10
     - The L-match loss was budgeted for a 1.65 kOhm input. Four diodes need about 1 V of RF, so
       the multiplier presents 4 to 6 kOhm and the match loses 25 to 35%.
     - moderate
     - Power budget redone for the measured input impedance, with the multiplier alone near 16%.
     - efficiency and regulation rows, which include the match
     - RESULT_R10
   * - S1
     - With a fixed sink the stacked diodes carry a constant current, so the sense node follows
       VRAIL one for one. Gate swing plus stack spread is 0.8 V against a 0.45 V window.
     - serious
     - The stack runs from VRAIL to VSS and its current is mirrored by a PMOS into the sense node
       against the sink, so the sense node has real gain.
     - clamp DC bench, stress row
     - RESULT_S1
   * - S2
     - The clamp is a second feedback loop on the 10 nF rail. Its high-impedance sense node and
       large shunt gate leave little phase margin, and a 333 ns stress run cannot show ringing.
     - serious
     - RESULT_S2_FIX
     - clamp step bench (0 to 3 mA into the rail, 50 us, no RF)
     - RESULT_S2
   * - S3
     - Wake-up was shown only on a stiff 10 us ramp. On the pump's microamps the rail rises over
       about 1 ms, or falls to about 0.7 V when EN joins the two capacitors, and a start-up leg
       driven by a fast edge never fires.
     - serious
     - A DC-coupled start-up leg in the reference, shown on slow ramps from zero and from 0.7 V.
     - reference start-up bench; a wake row with the rail fed from the pump's curve
     - RESULT_S3
