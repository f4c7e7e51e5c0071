# Input-power sweeps and typical curves

Two make targets outside CI record the datasheet's typical curves. `make sweeps` runs the front end against available power at tt and ss_cold, the corner where regulation is worst. `make curves` records the start-up and wake waveforms, the clamp's current against the rail, the reference's noise and the output against load. Each writes CSV tables into doc/datasheet/ and draws them with a committed matplotlib script (plot_sweeps.py, plot_curves.py) into PNGs beside them. Both targets run on two cores and keep every run in its own folder under build/sweeps/ or build/curves/.

The figures below come from `make sweeps` and `make curves` at commit 703541b, with all six blocks extracted (Magic, capacitance only) and the wells leaf as a schematic. They are marked "extracted" in the tables. The first runs of both targets, with only the multiplier and the clamp drawn, are in this note's history at commit 559768c.

## make sweeps

benches/sweeps/run.py makes one `signoff sim -j 2` call for each bench and corner over the whole grid, so signoff runs two points at a time and gives each point its own run folder. The grid is 16 powers from -20 to +10 dBm in 2 dB steps, and loads of 10 uA (the regulation load) and none.

| Bench | Source | Configuration | Figures taken |
|---|---|---|---|
| chain | extracted | benches/sweeps/sweeps.toml, which includes signoff/hagrect.toml | rail_v and vout_error_pct at equilibrium, at both loads |
| pump | extracted | the same | efficiency_pct with the rail held at 1.40 V |
| model_curve | model | the same, which adds this command bench | rail_v with the consumption and the load, and efficiency_pct with the rail held at 1.40 V, at both loads |

The calls are, for each corner C of tt and ss_cold:

    signoff sim -j 2 benches/sweeps/sweeps.toml chain --corner C --samples 0 --out build/sweeps/chain_C --at pav_dbm=-20,-18,...,10 --at iload=1e-05,0
    signoff sim -j 2 benches/sweeps/sweeps.toml pump --corner C --samples 0 --out build/sweeps/pump_C --at pav_dbm=-20,-18,...,10
    signoff sim -j 2 benches/sweeps/sweeps.toml model_curve --corner C --samples 0 --out build/sweeps/model_curve_C --at pav_dbm=-20,-18,...,10 --at iload=1e-05,0

The runner writes the power list out in full. Each call's printed output is kept as build/sweeps/BENCH_C.log. signoff sim exits non-zero whenever a point misses one of the project's rows, which most points of a sweep do, so the runner ignores that exit code and python/hagrect/sweeps.py reads each point from its printed line instead. It writes one row for each point of the grid into doc/datasheet/sweeps.csv:

| Column | Meaning |
|---|---|
| corner, pav_dbm | corner and available power |
| iload_ua | load in uA, empty for the pump bench, which holds its rail |
| source, bench | extracted (chain, pump) or model (model_curve) |
| rail_v, efficiency_pct, vout_error_pct | the bench's figures, empty where it gave none |
| status | ok, unregulated or failed |
| reason | the bench's error line for a point that did not simulate |

A point is unregulated when the chain or model bench reports that the reference is not running or that the rail has no equilibrium, and the power lies below the specification's -8 dBm. These are the expected failures below sensitivity. Every other failure is a failed point, and so is a point for which signoff printed no line or the bench printed no value for a figure. The target writes the table and the picture first and then exits non-zero if any point failed. A garbled line in a log stops the collector with an error and writes no table. tests/test_sweeps.py holds the collector to a small printed log in tests/cases/, and tests/test_curves.py the thinning of waveforms.

`make sweeps SOURCES=model` reruns the model side alone and keeps the extracted rows of the committed table. `benches/sweeps/run.py --collect` rebuilds the table and the picture from the logs of an earlier run.

### Results

The target exits with 0. Of the 96 extracted points, 86 gave figures and 10 are unregulated. All 64 model points gave figures. None failed.

The unregulated points are the chain bench at -20, -18 and -16 dBm with 10 uA, and at -20 and -18 dBm with no load, at both corners. At each of them the bench's estimate of the rail's equilibrium, where the pump's current meets the front end's DC consumption, lies at 0.60 to 0.84 V. The reference does not start there, and the bench stops with "the reference is not running at the operating point".

At -14 dBm and 10 uA the chain bench finds a steady rail at both corners but the output is far out of band (0.987 V rail and 22.84% at tt, 0.935 V and 32.26% at ss_cold). These points lie below the specified range and are recorded as they were printed. With 10 uA the output is within 5% from -12 dBm up at both corners, and with no load from -16 dBm up.

Once the pump delivers more than the front end takes, the clamp holds the rail near its knee (see the clamp curve below), so the rail rises by only about 30 mV from -10 to +10 dBm. The pump efficiency peaks at -10 dBm and falls to about 6% at +10 dBm with the rail held at 1.40 V.

The model (python/hagrect/model.py, through the model_curve bench) follows the extracted figures closely. Its rail is the one at which the front end's DC consumption takes all that the pump delivers, and its efficiency is taken with the rail held at 1.40 V, as the pump deck holds it.

| Figure | tt, extracted | tt, model | ss_cold, extracted | ss_cold, model |
|---|---|---|---|---|
| rail at -14 dBm, 10 uA (V) | 0.987 | 1.007 | 0.935 | 0.983 |
| rail at -12 dBm, 10 uA (V) | 1.595 | 1.616 | 1.456 | 1.544 |
| rail at +10 dBm, 10 uA (V) | 1.686 | 1.682 | 1.770 | 1.764 |
| pump efficiency at -16 dBm (%) | 9.57 | 10.99 | 5.10 | 6.96 |
| pump efficiency at -8 dBm (%) | 27.52 | 27.40 | 26.16 | 26.60 |
| pump efficiency at +10 dBm (%) | 6.16 | 5.55 | 6.06 | 5.51 |

The model cannot say whether the reference runs, so it gives a rail at every power, down to 0.52 V at -20 dBm. Its largest departures lie on the steep part of the curves below -12 dBm, where it reads optimistic by up to 1.9 points of efficiency at ss_cold.

Extracted, tt:

| Available power (dBm) | Rail, 10 uA (V) | Output error, 10 uA (%) | Rail, no load (V) | Output error, no load (%) | Pump efficiency (%) |
|---|---|---|---|---|---|
| -20 | reference off | reference off | reference off | reference off | 0.004 |
| -18 | reference off | reference off | reference off | reference off | 0.81 |
| -16 | reference off | reference off | 1.583 | 0.20 | 9.57 |
| -14 | 0.987 | 22.84 | 1.649 | 0.21 | 21.20 |
| -12 | 1.595 | 0.37 | 1.659 | 0.22 | 27.21 |
| -10 | 1.658 | 0.35 | 1.663 | 0.22 | 28.70 |
| -8 | 1.662 | 0.35 | 1.667 | 0.22 | 27.52 |
| -6 | 1.667 | 0.35 | 1.669 | 0.22 | 25.00 |
| -4 | 1.671 | 0.35 | 1.672 | 0.22 | 21.96 |
| -2 | 1.672 | 0.35 | 1.673 | 0.22 | 18.87 |
| 0 | 1.675 | 0.35 | 1.675 | 0.22 | 15.97 |
| 2 | 1.677 | 0.35 | 1.678 | 0.22 | 13.36 |
| 4 | 1.679 | 0.35 | 1.680 | 0.22 | 11.10 |
| 6 | 1.681 | 0.34 | 1.682 | 0.22 | 9.16 |
| 8 | 1.684 | 0.34 | 1.684 | 0.22 | 7.53 |
| 10 | 1.686 | 0.34 | 1.686 | 0.22 | 6.16 |

Extracted, ss_cold:

| Available power (dBm) | Rail, 10 uA (V) | Output error, 10 uA (%) | Rail, no load (V) | Output error, no load (%) | Pump efficiency (%) |
|---|---|---|---|---|---|
| -20 | reference off | reference off | reference off | reference off | 0.0003 |
| -18 | reference off | reference off | reference off | reference off | 0.15 |
| -16 | reference off | reference off | 1.487 | 0.37 | 5.10 |
| -14 | 0.935 | 32.26 | 1.738 | 0.42 | 17.23 |
| -12 | 1.456 | 0.21 | 1.746 | 0.42 | 24.46 |
| -10 | 1.741 | 0.12 | 1.751 | 0.42 | 26.79 |
| -8 | 1.751 | 0.11 | 1.753 | 0.42 | 26.16 |
| -6 | 1.752 | 0.11 | 1.754 | 0.42 | 24.02 |
| -4 | 1.756 | 0.11 | 1.758 | 0.42 | 21.24 |
| -2 | 1.758 | 0.11 | 1.759 | 0.42 | 18.34 |
| 0 | 1.760 | 0.11 | 1.760 | 0.42 | 15.57 |
| 2 | 1.762 | 0.11 | 1.763 | 0.42 | 13.06 |
| 4 | 1.764 | 0.11 | 1.765 | 0.42 | 10.87 |
| 6 | 1.766 | 0.11 | 1.766 | 0.42 | 8.99 |
| 8 | 1.768 | 0.11 | 1.768 | 0.42 | 7.40 |
| 10 | 1.770 | 0.11 | 1.770 | 0.43 | 6.06 |

## make curves

benches/curves/run.py makes five `signoff sim -j 2` calls on benches/curves/curves.toml, which includes signoff/hagrect.toml and adds the clamp_dc deck (benches/curves/clamp_dc.sp) with one row of its own and the noise command bench (python/hagrect/benches/noise.py). The noise curve is VREF's density from the .noise run of the reference note, times the divider's DC gain, and is an estimate. python/hagrect/curves.py thins each waveform to at most 400 points, keeping each bin's highest and lowest sample so that no peak is lost.

| Curve | Call | Tables | Picture |
|---|---|---|---|
| start-up | `startup --corner tt --samples 0 --at iload=1e-05` | startup.csv (VOUT against time) | startup.png |
| wake | `wake --corner tt --samples 0 --at pav_dbm=-8 --at iload=1e-05` | wake.csv | wake.png |
| clamp current | `clamp_dc --corner tt,ss_cold,ff_hot --samples 0` | clamp.csv | clamp.png |
| reference noise | `noise --corner tt,ss_cold,ff_hot --samples 0` | noise.csv (VREF's density and the estimate at VOUT) | noise.png |
| output against load | `chain --corner tt --samples 0 --at pav_dbm=0 --at iload=0,2e-06,5e-06,1e-05` | load.csv | load.png |

The figures that the benches print beside the curves go into curves.csv. A step that fails removes its own table, so that no older curve is drawn as this run's, and the target exits non-zero after drawing the rest. load.csv stays, with the failed loads marked.

The start-up and wake benches write startup.txt and wake.txt in their run folders, and the runner takes the waveform from there. The start-up bench ramps the rail to 1.5 V in 10 us, and the wake bench feeds the rail from the pump's measured current at -8 dBm and raises EN when the rail first reaches 1.40 V.

The clamp curve is a DC sweep of the extracted clamp alone, with its VBN from the reference (extracted since commit 8e98c37) and a zero-volt probe in the clamp's rail lead, from 2.0 V down to 1.0 V in 10 mV steps. We chose this over the whole front end with RF off and EN low, because the probe then reads the clamp's current alone and no other block's current hides the knee below a microampere. The sweep runs downward so that each point starts from a running reference. signoff requires a row for a deck that ignores the corner's vdd, so curves.toml holds the clamp's current at 1.45 V to the clamp's 0.5 uA budget at all three corners.

### Results

`make curves` at commit 703541b, with all six blocks extracted and the wells leaf as a schematic, exited with 0.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| start-up, settling after the ramp, 10 uA (us) | 80.0 | | |
| wake, EN rises at (ms) | 0.400 | | |
| wake, settling after EN, 10 uA (ms) | 0.370 | | |
| trim code chosen by the start-up and wake benches | 9 | | |
| clamp, rail at 1 uA (V) | 1.635 | 1.725 | 1.512 |
| clamp, rail at 1 mA (V) | 1.692 | 1.775 | 1.580 |
| clamp current at 1.45 V (uA) | 0.103 | 0.035 | 0.348 |
| reference noise at VOUT, estimate, 10 Hz to 100 kHz (uV rms) | 165 | 149 | 191 |

Output against load at 0 dBm, tt:

| Load (uA) | Rail (V) | VOUT (V) | Output error (%) |
|---|---|---|---|
| 0 | 1.675 | 1.2026 | 0.22 |
| 2 | 1.675 | 1.1993 | 0.06 |
| 5 | 1.675 | 1.1976 | 0.20 |
| 10 | 1.675 | 1.1959 | 0.35 |

The earlier run, with the reference, OTA, pass device and divider as schematics, gave 75.5 us of start-up, 168, 151 and 195 uV rms of noise, and VOUT from 1.1984 V at no load to 1.1920 V at 10 uA. VOUT at code 9 now sits about 0.3% higher (1.1963 V against 1.1925 V in the trim tables of the two CI runs), in line with the drawn divider's feedback factor, which is 0.40% lower, so the load curve now crosses 1.20 V.

## Run time

`make sweeps` took 35.3 minutes of wall time on two cores at commit 703541b, sharing the machine with `make montecarlo` and `make curves` for its first minutes. The chain calls took 789 s at tt and 880 s at ss_cold, the pump calls 22 and 16 s and the model calls 213 and 200 s. With only the multiplier and the clamp drawn (commit 064c495) it had taken 22.4 minutes, with the chain calls at 540 and 751 s. `make curves` took 114 s of wall time and 187 s of CPU time before the noise curve was added.

## Not run

- The sweeps at ff_hot and with mismatch.
- The start-up and wake waveforms at no load and at the other corners.
