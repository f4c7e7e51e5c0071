# Output error under mismatch

The specification holds the output to 1.20 V within 5% after trim, at every corner with mismatch. The trim code is chosen at 27 C for each process corner and then held across supply, temperature and mismatch. CI's vout_error row covers this with 8 mismatch samples of the full RF bench. `make montecarlo` adds 100 fixed-seed samples at each of tt, ss_cold and ff_hot, on the DC part of the error, and runs outside CI.

## Method

Each sample is one run of the command bench montecarlo (python/hagrect/benches/montecarlo.py) through `signoff sim`, so the corner's models, seed and the extracted multiplier and clamp come from signoff's header and netlist. The bench takes these steps:
- It chooses the trim code with the project's trim search, at 27 C with mismatch switched off, a 1.40 V rail and a 5 uA load. The code is therefore the same for every sample of a corner.
- It holds that code and finds the DC operating point of the whole front end (top subcircuit hagrect) at the corner's temperature, with the sample's mismatch, RF_IN grounded and EN tied to the rail.
- The rail is forced by a source at 1.35 and 1.95 V and the output is loaded by a current source at 0 and 10 uA. The four points are four operating points in one ngspice run, so they share one mismatch draw.
- It checks at every point that the reference runs (VREF between 0.45 and 0.9 V).
- It prints the signed error (VOUT - 1.20 V) / 1.20 V of each point and, as error_pct, the largest magnitude of the four.

A failed operating point in ngspice falls back to a transient run and reports its end as the operating point, with no error. The bench searches the trim and the main logs for "Transient op started" and fails the sample when it finds it. A sample also fails on any ngspice error, a missing figure or a stopped reference.

The collector (python/hagrect/montecarlo.py) reads each sample's log from signoff's run folders, counts a missing or failed log as a failed sample, and writes two generated files:
- doc/datasheet/montecarlo.csv, one row per corner with the samples run and failed, the mean, sigma and mean plus 3 sigma of error_pct, the largest sample, the 5% limit, and whether the corner is met.
- doc/datasheet/montecarlo_samples.csv, one row per sample with its status, trim code, the four signed errors and the reason for a failure.

A corner is met when no sample failed and the mean plus 3 sigma of error_pct is at most 5%. Sigma is the sample (n - 1) sigma. doc/datasheet/plot_montecarlo.py draws doc/datasheet/montecarlo.png from the per-sample file. The target prints one line per corner and exits non-zero after writing the files when a sample failed or a corner is not met.

The configuration benches/montecarlo/montecarlo.toml includes signoff/hagrect.toml and adds the bench and one row, vout_error_dc_mismatch, which holds every sample's error_pct to 5%. It sits outside signoff/, so CI does not run it. The target's one call is:

    signoff sim -j 2 benches/montecarlo/montecarlo.toml montecarlo --samples 100 --corner tt,ss_cold,ff_hot --out build/montecarlo/runs

Sample N uses seed N at every corner.

## Results

These figures come from `make montecarlo` at commit 703541b, with all six blocks extracted and the wells leaf as a schematic. The error is the worst of the four points for each sample.

| Corner | Trim code | Samples | Failed | Mean (%) | Sigma (%) | Mean + 3 sigma (%) | Largest (%) | Limit (%) | Met |
|---|---|---|---|---|---|---|---|---|---|
| tt | 9 | 100 | 0 | 1.007 | 0.442 | 2.334 | 2.439 | 5 | yes |
| ss_cold | 7 | 100 | 0 | 0.918 | 0.427 | 2.197 | 2.567 | 5 | yes |
| ff_hot | 11 | 100 | 0 | 1.674 | 0.695 | 3.760 | 3.999 | 5 | yes |

The signed errors at each point, as mean and sigma in %, are:

| Corner | 1.35 V, 0 uA | 1.35 V, 10 uA | 1.95 V, 0 uA | 1.95 V, 10 uA |
|---|---|---|---|---|
| tt | +0.01 / 0.71 | -0.64 / 0.71 | +0.18 / 0.71 | -0.37 / 0.71 |
| ss_cold | +0.23 / 0.69 | -0.40 / 0.69 | +0.35 / 0.70 | -0.17 / 0.70 |
| ff_hot | +1.40 / 0.74 | +0.57 / 0.73 | +1.64 / 0.74 | +0.92 / 0.74 |

- The sigma of a point is close to 0.7% at every corner and point, and the four points of a sample have a correlation above 0.99 with each other at every corner. Mismatch therefore shifts a sample's four points together. The 10 uA load lowers the output by about 0.65% and the 1.95 V rail raises it by about 0.2%.
- At ff_hot every point sits higher than at tt. We did not split this shift between the process corner and the move from 27 C, where the trim is chosen, to 70 C.
- Taken point by point, the largest mean magnitude plus 3 sigma of a signed error is 3.87%, at ff_hot with a 1.95 V rail and no load. It is larger than the table's 3.760% because the worst-point figure folds negative errors onto positive ones, which narrows its spread. Both are below 5%.
- Every sample's largest error is below 5%, so the row vout_error_dc_mismatch is also met.

No sample failed. In each of the 300 main runs an operating point needed dynamic gmin stepping, which completed each time, and no run fell back to a transient one. The trim search checked the reference at every code.

With the reference, OTA, pass device and divider as schematics (commit 5607685) the mean plus 3 sigma was 2.585%, 2.284% and 3.311% at tt, ss_cold and ff_hot. The divider redrawn in unit strips lowered its feedback factor at code 8 by 0.40%, and VOUT at the chosen codes rose by about 0.3% (1.1963 V against 1.1925 V at tt and 1.2000 V against 1.1963 V at ff_hot, in the trim tables of the CI runs at commits 703541b and 0402f56). At ff_hot, where the errors are already positive, the mean rose most.

`make montecarlo` took about 8 minutes of wall time on two cores at commit 703541b, while `make sweeps` shared the machine. At commit 5607685, alone, it took 5 min 36 s of wall time and 9 min 35 s of user CPU time.

## Not covered

- The figure is DC. It holds no RF input, so it leaves out the ripple and the input power range of -8 to +10 dBm, which CI's vout_error row covers with the full RF bench and 8 samples.
- The temperature is the corner's own. The crossings of the specification's ranges (fast and cold, slow and hot, the passives corners) were not run with mismatch here.
