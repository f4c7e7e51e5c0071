# Well junctions of the multiplier

The first whole-circuit transients stalled. The quiescent bench spent minutes on a few microseconds of rail ramp, and with trapezoidal integration the multiplier's inner nodes wandered by up to 0.9 V with no RF applied. N2 rose above the rail. A transient that started from the DC operating point with the rail held at 1.40 V also drifted and then stopped with "timestep too small".

## Cause

The kit's parasitic junctions sky130_fd_pr__model__parasitic__diode_pw2dn and _ps2dn give a series resistance of 900e-12 in their models. ngspice divides it by the instance area, which the kit's own netlists give in um2. The junction of D2's p-well (96 um2) then has about 1e-11 Ohm in series, a conductance of 1e11 S on an internal node. At node voltages near 1 V, double precision resolves that node to about 1e-16 V, so the junction current is resolved only in steps of about 10 uA.

We saw this in a DC sweep of one pw2dn junction of 96 um2. Its current read exactly zero from 0.3 V to 0.6 V of forward bias and then jumped to 92 uA at 0.7 V, in a multiple of 2^-15 A. Junction capacitance from an AC run (38 fF at 1 V reverse) and from a ramp (42 fF) agreed, so only the current is affected. A node between two such junctions, as N2 is between D2's deep n-well and D3's p-well, then has no defined current balance, and the transient either wanders or stalls. Removing only the series resistance made the same transient settle at the expected leakage-divided point (N1 0.36 V, N2 0.71 V, N3 1.06 V with the rail held at 1.40 V).

## Fix

The Makefile derives build/models/junctions.spice from the kit's diode models at build time. The two subcircuits keep every kit parameter and their corner switches, take the suffix _no_rs, and have rs = 0. spice/hagrect.spice includes the file. Nothing from the kit is copied into the repository.

The same file holds two more copies with the suffix _conduction, which also have cj = 0 and cjsw = 0. The junctions now sit in the wells leaf, and once the multiplier is drawn its extraction holds their capacitance, so the wells leaf uses the _conduction copies and each junction counts once. Counted twice, they would put about 60 fF more on RF_IN and detune the fixed match (finding T2 of the design review). The Makefile checks that it wrote four subcircuits, two of them _conduction copies, four zero series resistances, and two zero area and two zero sidewall capacitances.

At the junction currents of this design (picoamperes to microamperes), the kit's intended series resistance of a few ohms would drop microvolts, so leaving it out changes no result we report.
