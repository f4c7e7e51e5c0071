# Crossings of the specification's ranges

The specification's corners pair each process end with one end of every other range. ss_cold is slow, cold, at the low rail and with high resistors and capacitors, and ff_hot is the opposite. The ranges also allow the crossings below, and we run each block's short benches once at each of them before the corners count as closed. `make crossings` runs them outside CI on the schematics of all six blocks, on two cores, with each run in its own folder under build/crossings/.

| Crossing | Process | Rail (V) | Temperature (C) | Resistors and capacitors | Set by |
|---|---|---|---|---|---|
| ss_hot | ss | 1.35 | 70 | high | ss_cold with `--at temp=70` |
| ff_cold | ff | 1.95 | 0 | low | ff_hot with `--at temp=0` |
| ff_hot_low_rail | ff | 1.35 | 70 | low | ff_hot with `--at vdd=1.35` |
| ss_cold_high_rail | ss | 1.95 | 0 | high | ss_cold with `--at vdd=1.95` |
| ss_cold_low_passives | ss | 1.35 | 0 | low | its own corner |
| ff_hot_high_passives | ff | 1.95 | 70 | high | its own corner |

The configuration benches/crossings/crossings.toml includes signoff/hagrect.toml, so the benches and rows are the project's own. It adds the two passives corners and one row, clamp_step_mismatch, which holds the clamp step's peak to 1.95 V over 8 mismatch samples at ss_cold. It sits outside signoff/, so CI does not run it.

## Benches

| Block | Bench | Why |
|---|---|---|
| multiplier | pump | Its only bench. One 300-cycle run into a rail held at 1.40 V, against the efficiency row. |
| clamp | clamp_step | One 50 us run shows the knee (the rail at 1 uA of feed) and the peak after a 3 mA step, against the clamp_step row. |
| clamp | clamp_loop | Added because the light-current margin sits within a degree of its row at ss_cold. Four AC runs. |
| reference | startup | The only short bench in which the reference must start itself from an empty rail. Its trim search checks VREF at all 16 codes, and the run fails unless VOUT ends within 1.14 to 1.26 V. |
| OTA, pass, divider | loop | The only bench of the regulator that takes its rail from the corner, against the phase margin row. startup also shows these blocks bringing VOUT into band. |

We left out two benches:
- quiescent, because its row binds at tt alone and a rail above the clamp's knee makes it read the shunt's current. At ff and 0 C with a 1.95 V rail it reads 18.1 mA (`signoff sim -j 2 benches/crossings/crossings.toml quiescent --corner ff_hot --at temp=0`).
- chain, because it runs the whole front end rather than one block. We ran it by hand at four crossings (below).

Only the loop bench takes its rail from the corner. The pump bench holds its rail at 1.40 V and startup ramps it to 1.5 V, as the specification sets both, and the clamp benches feed the rail from a current. The two rail crossings therefore run the loop bench alone. CI's phase_margin row already sweeps the rail over 1.35 and 1.95 V at every corner, so these two runs repeat cases that CI covers.

## Commands

`make crossings` runs benches/crossings/run.sh, which makes these calls. Every figure in the next section comes from them, on the schematics.

    signoff sim -j 2 benches/crossings/crossings.toml pump clamp_step clamp_loop startup loop --samples 0 --corner ss_cold --at temp=70 --out build/crossings/ss_hot
    signoff sim -j 2 benches/crossings/crossings.toml pump clamp_step clamp_loop startup loop --samples 0 --corner ff_hot --at temp=0 --out build/crossings/ff_cold
    signoff sim -j 2 benches/crossings/crossings.toml loop --corner ff_hot --at vdd=1.35 --out build/crossings/ff_hot_low_rail
    signoff sim -j 2 benches/crossings/crossings.toml loop --corner ss_cold --at vdd=1.95 --out build/crossings/ss_cold_high_rail
    signoff sim -j 2 benches/crossings/crossings.toml pump clamp_step clamp_loop startup loop --samples 0 --corner ss_cold_low_passives --out build/crossings/ss_cold_low_passives
    signoff sim -j 2 benches/crossings/crossings.toml pump clamp_step clamp_loop startup loop --samples 0 --corner ff_hot_high_passives --out build/crossings/ff_hot_high_passives
    signoff sim -j 2 benches/crossings/crossings.toml clamp_step --corner ss_cold --samples 8 --out build/crossings/clamp_mismatch

## Results

Schematic. The loop figure is the worst over loads of 0 and 10 uA and rails of 1.35 and 1.95 V, except at the two rail crossings, where it is the worst over both loads at that crossing's rail. "Own rail" marks a bench that sets its own rail, where a rail crossing does not apply.

| Figure | Limit | ss_hot | ff_cold | ff_hot_low_rail | ss_cold_high_rail | ss_cold_low_passives | ff_hot_high_passives |
|---|---|---|---|---|---|---|---|
| pump efficiency at -8 dBm (%) | at least 12 | 22.9 | 30.3 | own rail | own rail | 24.6 | 31.5 |
| clamp_step knee, rail at 1 uA (V) | none | 1.566 | 1.680 | own rail | own rail | 1.763 | 1.481 |
| clamp_step peak rail (V) | at most 1.95 | 1.797 | 1.854 | own rail | own rail | **1.955, missed** | 1.691 |
| clamp_loop margin at 3 mA (deg) | at least 50 | 63.9 | 61.3 | own rail | own rail | 58.8 | 66.0 |
| clamp_loop least margin, 0.1 to 1 mA (deg) | at least 50 | 52.9 | 51.0 | own rail | own rail | 50.2 | 54.1 |
| startup settling, 0 and 10 uA (us) | at most 200 | 85.9 | 56.7 | own rail | own rail | 59.3 | 90.3 |
| startup trim code | range 0 to 15 | 7 | 11 | own rail | own rail | 3 | 14 |
| loop phase margin (deg) | at least 50 | 71.0 | 72.8 | 77.8 | 69.5 | 73.7 | 70.7 |

At ss_cold the clamp step peaks at 1.926 V nominal and at 1.908 to 1.931 V over the 8 mismatch samples, so clamp_step_mismatch is met there. Its knee is 1.733 V.

Every block works at every crossing. The clamp misses its step row at ss_cold_low_passives, and `make crossings` fails for that reason. The trim spans codes 3 to 14 over the crossings, so it keeps one code in hand at ff_hot_high_passives.

## Clamp at ss with low passives

At ss_cold_low_passives the knee lies 30 mV above ss_cold's, and the overshoot above the knee is 0.192 V at both corners. The rise in the peak is therefore the knee's, not the loop's.

- Over 8 mismatch samples the step peaks at 1.936 to 1.961 V, and 5 samples exceed 1.95 V (`signoff sim -j 2 benches/crossings/crossings.toml clamp_step --corner ss_cold_low_passives --samples 8`).
- The specification's stress row is missed there too. The stress bench reads 1.959 V across D4, between VRAIL and N3, at a rail of 1.825 V. At ff_hot_high_passives it reads 1.716 V (`signoff sim -j 2 benches/crossings/crossings.toml stress --corner ss_cold_low_passives,ff_hot_high_passives`, about two minutes per corner).

Low resistors move the knee in two ways. The clamp's own res_high_po pull-down at SENSE takes more current, and the reference's current, which scales as 1/R, raises the current of each sink unit by about a third. We read the sink current, and split the two causes, in copies of the clamp_step deck that signoff wrote for ss_cold and for ss_cold_low_passives, with a probe on one sink unit and, for the table below, the reference replaced by an ideal current into one sink unit:

| Passives | Bias of one sink unit (nA) | Knee (V) | Peak (V) |
|---|---|---|---|
| high | 40.3 | 1.733 | 1.923 |
| low | 40.3 | 1.755 | 1.939 |
| high | 54.1 | 1.746 | 1.935 |

The clamp's own pull-down accounts for about 60% of the rise and the reference's current for the rest. Both are the clamp's to absorb, since a beta-multiplier's current follows its resistor by design. We left the clamp unchanged.

## Whole front end by hand

The chain bench at 0 dBm and 5 uA gives these output errors, against the function row's 5%:

| Crossing | Output error (%) | Trim code |
|---|---|---|
| ss_hot | 1.02 | 7 |
| ff_cold | 0.67 | 11 |
| ff_hot_high_passives | 0.70 | 14 |
| ss_cold_low_passives | no figure | none |

The commands were `signoff sim -j 2 benches/crossings/crossings.toml chain --samples 0 --at pav_dbm=0 --at iload=5e-6` with `--corner ss_cold --at temp=70`, with `--corner ff_hot --at temp=0`, and with `--corner ss_cold_low_passives,ff_hot_high_passives`.

At ss_cold_low_passives the chain cannot run. Its pump-curve run with the rail held at 1.90 V stops at 0.54 ns with "timestep too small" on the node between the match inductor and its series resistance. We ran the deck that the bench wrote again by hand. It passed with the rail held at 1.85 V and at 1.95 V, and with gear integration at 1.90 V. We take it for the numerical fragility of the RF benches described in the note on their convergence, not a fault of the circuit, but the function row has no figure at this crossing until it is mended.

## Not run

- The pump, clamp and startup benches at the two rail crossings, because each sets its own rail (see Benches).
- Mismatch at any crossing other than ss_cold in the target. The samples at ss_cold_low_passives above were run by hand.
- A passives crossing cannot be kept as a row of signoff/hagrect.toml alone. A row's `at` sets only vdd, temp and parameters, so the crossing needs a [[corner]], and every locked row without a corner list then runs at it as well. `make crossings` stands in.

## Run time

`make crossings` took 40.9 s of wall time and 70 s of CPU time (65.0 s user, 5.5 s system) on two cores, with the netlists already built.
