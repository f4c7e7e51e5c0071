# Convergence of the RF benches

Three faults stopped whole-circuit RF runs in CI while the same runs passed by hand. All three were in the benches, not in the circuit.

## Start-up of the L-match

Some 300-cycle runs stopped in the first RF cycles with a time step too small at the node between the match inductor and its series resistance. One was a pump-curve run at tt, -8 dBm and a 1.90 V rail (mismatch sample 7), another the chain run of the planted reference fault. The node had no capacitance, so its voltage was set only by the inductor current and gear integration found no step that met its error bound. Runs through signoff use its start-up file with ngbehavior=hsa, and a run by hand without that file passed, which hid the fault at first.

We added 10 fF from that node to VSS, the pad capacitance of the inductor's inner terminal. At 900 MHz it is about 18 kOhm against the 10 Ohm series resistance, so the match is unchanged. The pump bench at tt moved from 28.3% to 27.2% efficiency with it, which is the numerical spread of a run at T/50 rather than a change in the match.

## Pump current at several rails

The pump curve first ran every rail in one deck, with `alter` on the held rail and `run`. The second rail then started from the multiplier's leakage-divided operating point, far from its pumping state. Each rail is now its own run with the inner nodes started at their ideal stage voltages, as in the pump bench.

## Rail equilibrium near the clamp's knee

The chain bench looks for the rail at which the pump's and the circuit's currents balance. It first stepped on the mean rail of each run. At +10 dBm the rail sits at the clamp's knee, where 20 mV move the clamp current tenfold, and the rail moves 5 mV within one 333 ns run. The mean rail then follows from the starting rail, and the secant through two means pointed the wrong way. The runs at ss_cold and +10 dBm alternated around the balance and stopped unsteady after four runs, with net currents of 0.1 to 0.5 mA.

The step is now taken on the starting rail. On the schematic the chain at ss_cold, +10 dBm and no load then settles in one or two RF runs for the nominal case and each of eight mismatch samples (`signoff sim signoff/hagrect.toml chain --corner ss_cold --samples 8 --at pav_dbm=10 --at iload=0`).
