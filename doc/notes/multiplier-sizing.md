# Multiplier sizing

We sized the multiplier once more before drawing it, from V_n = n(V_i - V_d) and V_d = sqrt(2I/beta) + V_th. Each candidate got its own L-match, tuned at the sensitivity point, and was then judged by the pump and sensitivity benches at tt. We kept two stages of 20 um diodes and 27 x 27 um capacitors. The match is 111.3 nH and 115.9 fF, tuned once on the extracted multiplier at tt and held for every corner and row.

## Diode drop

A DC sweep of one diode-connected nfet_01v8_lvt (W 20 um, L 0.15 um, 4 fingers, tt, 27 C) gives V_d = 0.52 V at 10 uA and 0.62 V at 100 uA. The subthreshold slope is about 95 mV per decade of current, so doubling the width lowers V_d by about 28 mV. Gate lengths from 0.15 to 0.5 um move V_d at 10 uA by less than 30 mV.

With V_d near 0.5 V, each added stage costs more in drop than it saves in swing. For 1.35 V, V_i - V_d is 0.34 V with 4 diodes, 0.23 V with 6 and 0.17 V with 8. More stages lower the input resistance and so the loss of the match, but not by enough (see the candidates).

## Match at the sensitivity point

The match bench (`signoff sim signoff/multiplier.toml match --corner tt`, python/hagrect/benches/match.py) drives RF_IN with a sine, holds the rail at 1.35 V with the inner nodes started at their stage voltages, and bisects the amplitude at which the pump delivers 11 uA (the 10 uA load and about 1 uA for the rest of the front end). At that amplitude it takes the fundamental of the input voltage and current over the last 100 of 300 cycles, and sets the series L and shunt C for that impedance with the inductor's Q of 40 (python/hagrect/match.py). It also estimates the available power as the input power over the share that the coil's loss leaves. The bench runs on whichever multiplier netlist the configuration gives it.

The match used before, 74.4 nH and 259 fF, was tuned at -8 dBm. Tuning at the sensitivity point alone moved the sensitivity at tt from -11.25 to -12.25 dBm on the schematic.

## Candidates

Every figure here is from the schematic, with the wells leaf on the kit's full junction models and the estimated wire loads in place. The pump figure is the efficiency at -8 dBm into 1.40 V (`signoff sim signoff/hagrect.toml pump --corner C`). Sensitivity is the least available power that holds 1.35 V at 10 uA (`signoff sim signoff/hagrect.toml sensitivity --corner C`). The estimate is the match bench's.

| Candidate | Stages | Diode W | Capacitors | Match | Estimate tt | Pump tt | Sensitivity tt | Corners run |
|---|---|---|---|---|---|---|---|---|
| A | 2 | 20 um, 4 fingers | 27 x 27 um | 113.1 nH, 115.8 fF | -12.45 dBm | 27.3% | -12.25 dBm | ss_cold, ff_hot |
| B | 3 | 20 um, 4 fingers | 27 x 27 um | 90.85 nH, 101.2 fF | -11.67 dBm | 22.4% | between -12 and -10 dBm | tt |
| C | 4 | 20 um, 4 fingers | 27 x 27 um | 77.62 nH, 76.0 fF | -10.94 dBm | 19.1% | between -12 and -8 dBm | tt |
| D | 2 | 30 um, 6 fingers | 27 x 27 um | 113.2 nH, 87.0 fF | -12.50 dBm | 27.8% | -12.25 dBm | ss_cold, ff_hot |

At the other corners:

| Candidate | Pump ss_cold | Pump ff_hot | Sensitivity ss_cold | Sensitivity ff_hot |
|---|---|---|---|---|
| A | 22.6% | 28.5% | -10.75 dBm | -12.0 dBm |
| D | 22.1% | 29.0% | -10.75 dBm | not run |

- The sensitivity runs of B and C stopped with a time step too small (see the note on the multiplier's design failures). B held 1.35 V at -10 dBm with 5.9 uA to spare and did not at -12 dBm, and its run at -11 dBm stopped. C held at -8 dBm and not at -12 dBm, and its run at -10 dBm stopped (gear integration).
- A at ss_cold and D at tt were run with gear integration, because their trapezoidal runs stopped the same way. A's trapezoidal run at ss_cold held at -11 dBm by 0.46 uA and stopped at -11.5 dBm.
- Before choosing D's width, the match bench estimated three more widths and sizes of two stages at tt: 40 um gave -12.46 dBm, and 30 um with 20 x 20 um or 30 x 30 um capacitors gave -12.39 and -12.47 dBm. The width is flat between 20 and 40 um.

A and D tie on worst-corner sensitivity. We kept A, which has the higher pump efficiency at ss_cold and the smaller diodes. A's function figure at tt on the schematic is 0.530% (`signoff sim signoff/hagrect.toml chain --corner tt --samples 0 --at pav_dbm=0 --at iload=5e-6`). Its stress was measured on the extracted multiplier only (below).

## Extracted multiplier

Once drawn, the multiplier's schematic lost its estimated wire loads and the wells leaf carries conduction only. The match bench on the extracted multiplier at tt gave an amplitude of 0.956 V, an input impedance of 99.1 - j1066.7 Ohm, 39.4 uW of input power, L = 111.25 nH and C = 115.91 fF, and an estimate of -12.40 dBm. We set 111.3 nH and 115.9 fF in the bench's L-match.

| Figure | tt | ss_cold | ff_hot | Command |
|---|---|---|---|---|
| pump efficiency at -8 dBm into 1.40 V | 27.5% | 26.2% | 28.9% | `signoff run -j 2 signoff/multiplier.toml` |
| sensitivity at 1.35 V and 10 uA | -12.25 dBm | -12.0 dBm | not run | `signoff sim signoff/hagrect.toml sensitivity --corner C` |
| stress at +10 dBm, no load | not run | 1.796 V | not run | `signoff sim signoff/hagrect.toml stress --corner ss_cold` |
| function at 0 dBm and 5 uA | 0.531% | not run | not run | `signoff sim signoff/hagrect.toml chain --corner tt --samples 0 --at pav_dbm=0 --at iload=5e-6` |
| wake at -8 dBm and 10 uA | 0.369 ms | not run | not run | `signoff sim signoff/hagrect.toml wake --corner tt --at pav_dbm=-8 --at iload=10e-6` |

- The stress scan's worst pair is one finger of D4, between VRAIL and N3, with the rail settled at 1.788 V.
- The stretch row sensitivity_stretch (-12 dBm at tt) is met on the extracted multiplier.
- One 300-cycle RF run of the sensitivity bench on the extracted multiplier takes 7.2 to 9.3 s of analysis time.
