# Input-power sweeps and typical curves

Two make targets outside CI record the datasheet's typical curves. `make sweeps` runs the front end against available power at tt and ss_cold, the corner where regulation is worst. `make curves` records the start-up and wake waveforms, the clamp's current against the rail, the reference's noise and the output against load. Each writes CSV tables into doc/datasheet/ and draws them with a committed matplotlib script (plot_sweeps.py, plot_curves.py) into PNGs beside them. Both targets run on two cores and keep every run in its own folder under build/sweeps/ or build/curves/.

The figures below are from the extracted multiplier and clamp (Magic, capacitance only), with the wells leaf, reference, OTA, pass device and divider as schematics. They are marked "extracted" in the tables. The extracted runs were made on the circuit, layout and benches of commit 064c495. The model side was run afterwards with `make sweeps SOURCES=model` at commit ac12651, and `make curves` again, with the reference noise curve, on the commit that added that curve. The circuit, layout and benches did not change between these commits.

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

With the model side rerun, the target exits with 0. Of the 96 extracted points, 86 gave figures and 10 are unregulated. All 64 model points gave figures. None failed.

The unregulated points are the chain bench at -20, -18 and -16 dBm with 10 uA, and at -20 and -18 dBm with no load, at both corners. At each of them the bench's estimate of the rail's equilibrium, where the pump's current meets the front end's DC consumption, lies at 0.60 to 0.84 V. The reference does not start there, and the bench stops with "the reference is not running at the operating point".

At -14 dBm and 10 uA the chain bench finds a steady rail at both corners but the output is far out of band (0.989 V rail and 22.80% at tt, 0.939 V and 32.09% at ss_cold). These points lie below the specified range and are recorded as they were printed. With 10 uA the output is within 5% from -12 dBm up at both corners, and with no load from -16 dBm up.

Once the pump delivers more than the front end takes, the clamp holds the rail near its knee (see the clamp curve below), so the rail rises by only about 30 mV from -10 to +10 dBm. The pump efficiency peaks at -10 dBm and falls to about 6% at +10 dBm with the rail held at 1.40 V.

The model (python/hagrect/model.py, through the model_curve bench) follows the extracted figures closely. Its rail is the one at which the front end's DC consumption takes all that the pump delivers, and its efficiency is taken with the rail held at 1.40 V, as the pump deck holds it.

| Figure | tt, extracted | tt, model | ss_cold, extracted | ss_cold, model |
|---|---|---|---|---|
| rail at -14 dBm, 10 uA (V) | 0.989 | 1.008 | 0.939 | 0.986 |
| rail at -12 dBm, 10 uA (V) | 1.599 | 1.618 | 1.466 | 1.551 |
| rail at +10 dBm, 10 uA (V) | 1.686 | 1.682 | 1.770 | 1.764 |
| pump efficiency at -16 dBm (%) | 9.61 | 11.00 | 5.20 | 7.05 |
| pump efficiency at -8 dBm (%) | 27.55 | 27.40 | 26.20 | 26.61 |
| pump efficiency at +10 dBm (%) | 6.17 | 5.55 | 6.07 | 5.51 |

The model cannot say whether the reference runs, so it gives a rail at every power, down to 0.53 V at -20 dBm. Its largest departures lie on the steep part of the curves below -12 dBm, where it reads optimistic by up to 1.9 points of efficiency at ss_cold.

Extracted, tt:

| Available power (dBm) | Rail, 10 uA (V) | Output error, 10 uA (%) | Rail, no load (V) | Output error, no load (%) | Pump efficiency (%) |
|---|---|---|---|---|---|
| -20 | reference off | reference off | reference off | reference off | 0.004 |
| -18 | reference off | reference off | reference off | reference off | 0.81 |
| -16 | reference off | reference off | 1.583 | 0.15 | 9.61 |
| -14 | 0.989 | 22.80 | 1.650 | 0.14 | 21.24 |
| -12 | 1.599 | 0.69 | 1.659 | 0.14 | 27.25 |
| -10 | 1.658 | 0.67 | 1.663 | 0.13 | 28.73 |
| -8 | 1.662 | 0.67 | 1.667 | 0.13 | 27.55 |
| -6 | 1.668 | 0.67 | 1.669 | 0.13 | 25.02 |
| -4 | 1.671 | 0.67 | 1.670 | 0.13 | 21.98 |
| -2 | 1.672 | 0.67 | 1.673 | 0.13 | 18.88 |
| 0 | 1.675 | 0.67 | 1.675 | 0.13 | 15.98 |
| 2 | 1.677 | 0.67 | 1.678 | 0.13 | 13.37 |
| 4 | 1.679 | 0.67 | 1.680 | 0.13 | 11.10 |
| 6 | 1.682 | 0.67 | 1.682 | 0.13 | 9.16 |
| 8 | 1.684 | 0.67 | 1.684 | 0.13 | 7.53 |
| 10 | 1.686 | 0.67 | 1.687 | 0.13 | 6.17 |

Extracted, ss_cold:

| Available power (dBm) | Rail, 10 uA (V) | Output error, 10 uA (%) | Rail, no load (V) | Output error, no load (%) | Pump efficiency (%) |
|---|---|---|---|---|---|
| -20 | reference off | reference off | reference off | reference off | -0.002 |
| -18 | reference off | reference off | reference off | reference off | 0.16 |
| -16 | reference off | reference off | 1.491 | 0.02 | 5.20 |
| -14 | 0.939 | 32.09 | 1.736 | 0.07 | 17.34 |
| -12 | 1.466 | 0.51 | 1.746 | 0.07 | 24.53 |
| -10 | 1.742 | 0.44 | 1.749 | 0.07 | 26.84 |
| -8 | 1.751 | 0.44 | 1.753 | 0.07 | 26.20 |
| -6 | 1.752 | 0.44 | 1.755 | 0.07 | 24.05 |
| -4 | 1.756 | 0.44 | 1.758 | 0.07 | 21.26 |
| -2 | 1.759 | 0.44 | 1.759 | 0.07 | 18.35 |
| 0 | 1.760 | 0.44 | 1.760 | 0.07 | 15.58 |
| 2 | 1.762 | 0.44 | 1.763 | 0.07 | 13.07 |
| 4 | 1.764 | 0.44 | 1.765 | 0.07 | 10.88 |
| 6 | 1.766 | 0.44 | 1.766 | 0.07 | 8.99 |
| 8 | 1.768 | 0.44 | 1.768 | 0.07 | 7.40 |
| 10 | 1.770 | 0.44 | 1.770 | 0.07 | 6.07 |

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

The clamp curve is a DC sweep of the extracted clamp alone, with its VBN from the reference (a schematic) and a zero-volt probe in the clamp's rail lead, from 2.0 V down to 1.0 V in 10 mV steps. We chose this over the whole front end with RF off and EN low, because the probe then reads the clamp's current alone and no other block's current hides the knee below a microampere. The sweep runs downward so that each point starts from a running reference. signoff requires a row for a deck that ignores the corner's vdd, so curves.toml holds the clamp's current at 1.45 V to the clamp's 0.5 uA budget at all three corners.

### Results

`make curves` exited with 0. Every curve is extracted in the sense above.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| start-up, settling after the ramp, 10 uA (us) | 75.5 | | |
| wake, EN rises at (ms) | 0.399 | | |
| wake, settling after EN, 10 uA (ms) | 0.369 | | |
| trim code chosen by the start-up and wake benches | 9 | | |
| clamp, rail at 1 uA (V) | 1.636 | 1.725 | 1.512 |
| clamp, rail at 1 mA (V) | 1.692 | 1.775 | 1.580 |
| clamp current at 1.45 V (uA) | 0.103 | 0.035 | 0.348 |
| reference noise at VOUT, estimate, 10 Hz to 100 kHz (uV rms) | 168 | 151 | 195 |

Output against load at 0 dBm, tt:

| Load (uA) | Rail (V) | VOUT (V) | Output error (%) |
|---|---|---|---|
| 0 | 1.675 | 1.1984 | 0.13 |
| 2 | 1.675 | 1.1953 | 0.39 |
| 5 | 1.675 | 1.1936 | 0.53 |
| 10 | 1.675 | 1.1920 | 0.67 |

## Run time

`make sweeps` took 22.4 minutes of wall time on two cores. The chain calls took 540 s at tt and 751 s at ss_cold and the pump calls 20 and 23 s. The model calls of the rerun took 163 s at tt and 141 s at ss_cold. `make curves` took 114 s of wall time and 187 s of CPU time before the noise curve was added.

## Not run

- The sweeps at ff_hot and with mismatch.
- The start-up and wake waveforms at no load and at the other corners.
