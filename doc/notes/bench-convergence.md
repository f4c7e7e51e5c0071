# Convergence of the RF benches

Three faults stopped whole-circuit RF runs in CI while the same runs passed by hand. All three were in the benches, not in the circuit.

## Integration method

Some RF runs stopped in their first few cycles with a time step too small. The node named differed from run to run: the node between the match inductor and its series resistance, RF_IN, or the branch of the source that held the rail. One was a pump-curve run at tt, -8 dBm and a 1.90 V rail (mismatch sample 7), another at ss_cold and 1.80 V, another the chain run of the planted reference fault. All used gear integration. Runs through signoff use its start-up file with ngbehavior=hsa, and a run by hand without that file passed, which hid the fault at first.

The failures came and went with small changes. A 10 fF capacitor on the inductor's node, a step of T/100 or a ramp on the source's amplitude each cleared one case and broke another. Removing D2's p-well junction cleared all of them, but the junction is real and stays. Trapezoidal integration passed every failing case, so the benches now use it. The earlier drift of the inner nodes under trapezoidal integration came from the junctions' series resistance, removed since (see the note on the well junctions). On the schematic at tt, the pump bench gives 28.9% with trapezoidal integration and gave 28.3% with gear integration, each in a full CI run. We take the difference as the numerical spread of a run at T/50.

## Pump current at several rails

The pump curve first ran every rail in one deck, with `alter` on the held rail and `run`. The second rail then started from the multiplier's leakage-divided operating point, far from its pumping state. Each rail is now its own run with the inner nodes started at their ideal stage voltages, as in the pump bench.

## Rail equilibrium near the clamp's knee

The chain bench looks for the rail at which the pump's and the circuit's currents balance. It first stepped on the mean rail of each run. At +10 dBm the rail sits at the clamp's knee, where 20 mV move the clamp current tenfold, and the rail moves 5 mV within one 333 ns run. The mean rail then follows from the starting rail, and the secant through two means pointed the wrong way. The runs at ss_cold and +10 dBm alternated around the balance and stopped unsteady after four runs, with net currents of 0.1 to 0.5 mA.

The step is now taken on the starting rail, and the bench allows six RF runs. On the schematic the chain at ss_cold and no load then settles within four RF runs at -8 and +10 dBm, for the nominal case and each of eight mismatch samples (`signoff sim signoff/hagrect.toml chain --corner ss_cold --samples 8 --at pav_dbm=-8,10 --at iload=0`).
