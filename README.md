# hagrect

hagrect is a 900 MHz RF-to-DC power front end on SKY130 for batteryless sensor tags. It takes RF from a 50 Ohm antenna port through an external L-match and holds a regulated 1.20 V output from -8 dBm to +10 dBm of available power.

A two-stage Dickson multiplier of diode-connected nfet_01v8_lvt devices charges an unregulated rail (VRAIL) on an external 10 nF capacitor. A shunt clamp keeps the rail below 1.95 V next to the reader. A subthreshold beta-multiplier reference, a five-transistor OTA and a pfet_01v8_lvt pass device with a trimmed resistor divider regulate VOUT, which also has an external 10 nF capacitor. Enable and trim are static pins and there is no logic.

```
 50 Ohm    L-match      +------------+  VRAIL  +-------+
 source --- L, C ------>| multiplier |----+--->| clamp |<------------- VBN
 (bench)   (bench)      +------------+    |    +-------+                |
                                          |    +-----------+  VREF (soft start)  +-----+  GATE  +------+
                                   10 nF -+--->| reference |-------------------->| ota |------->| pass |---+--> VOUT
                                          |    +-----------+  VBN                +-----+        +------+   |
                                          |                                   FB ^                 10 nF -+- load
                                          +--------------------------------------- divider <-------------+
                                                                       TRIM[3:0] ---> (trim switches)
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| RF_IN | input | RF from the external L-match |
| VRAIL | inout | unregulated rail, external 10 nF storage capacitor |
| VOUT | output | regulated 1.20 V, external 10 nF capacitor, 0 to 10 uA |
| EN | input | high (VRAIL) enables the regulator, low turns the OTA and the pass device off |
| TRIM3..TRIM0 | input | static trim code, tied to VRAIL or VSS |
| VSS | ground | also the RF return |

## Results

Every figure below comes from one full run of `signoff run signoff/hagrect.toml` through .ci/run, on the schematics of all six blocks with no layout extracted. Each cell gives the worst value at that corner over the row's conditions and mismatch samples. The chain, sensitivity, stress, startup and wake figures are printed by the project's own command benches.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_typical, output error at 0 dBm and 5 uA | at most 5% | 0.53% | not run | not run | met |
| function, the same at every corner | at most 5% | 0.53% | 0.31% | 0.75% | met |
| vout_error, -8 and +10 dBm, 0 and 10 uA, 8 mismatch samples | at most 5% | 2.00% | 1.77% | 1.48% | met |
| regulation, least available power for 1.35 V at 10 uA | at most -8 dBm | -11.25 dBm | -10.25 dBm | -11.5 dBm | met |
| stress, largest terminal-pair voltage at +10 dBm | at most 1.95 V | 1.842 V | 1.905 V | 1.771 V | met |
| efficiency, pump at -8 dBm into 1.40 V | at least 12% | 28.9% | 24.4% | 31.3% | met |
| quiescent current at 1.40 V | at most 2 uA | 0.93 uA | not run | not run | met |
| phase_margin, regulator, 0 and 10 uA, 1.35 and 1.95 V | at least 50 deg | 71.6 deg | 69.5 deg | 74.5 deg | met |
| startup, 10 us ramp to 1.5 V, 0 and 10 uA | at most 200 us | 73.8 us | 91.1 us | 52.8 us | met |
| model_agreement, model against transistors on sensitivity | at most 1.5 dB | no figure | no figure | no figure | open, the model is not built |
| efficiency_stretch | at least 20% | 28.9% | not run | not run | met (stretch) |
| sensitivity_stretch | at most -12 dBm | -11.25 dBm | not run | not run | missed (stretch) |
| clamp_phase_margin, 3 mA pump current | at least 50 deg | 61.9 deg | 63.1 deg | 61.3 deg | met |
| clamp_phase_margin_light, 0.1 to 1 mA | at least 50 deg | 51.7 deg | 50.1 deg | 53.4 deg | met |
| clamp_step, peak rail for a 3 mA step | at most 1.95 V | 1.838 V | 1.926 V | 1.720 V | met |
| wake, EN at 1.40 V on the pump's current at -8 dBm | at most 1 ms | 0.330 ms | 0.406 ms | 0.294 ms | met |

The last four rows are the project's own. The planted fault (the reference diode drawn four times too wide) fails function_typical in the same run, with VOUT trimmed only to 1.06 V. The verdict of that run is SIGNOFF OPEN, because model_agreement stands in signoff/pending.

### Budgets

| Budget | Limit | Measured |
|---|---|---|
| one 300-cycle RF run (chain at tt, -8 dBm, 10 uA, mismatch sample 8, by hand with signoff's start-up file) | 40 s | 12.7 s |
| one chain run (`make sim`, one RF run) | 70 s | 30.5 s |
| CI wall time of signoff/hagrect.toml on 8 cores | 30 min | 601 s |

Each further RF run adds about 13 s to a chain run. In the full run 67 of 99 chain runs needed two RF runs and 14 needed three, so we estimate the longest at about 56 s.

## How the RF benches work

The chain bench chooses the trim code at 27 C, with no mismatch, a 1.40 V rail and a 5 uA load, and holds it for the row. It estimates the rail's equilibrium from two short pump runs with the rail held and from the front end's DC consumption against the rail. It then starts the whole circuit from its DC operating point at that rail, with the RF off, and runs 300 carrier cycles (333 ns). The figure is the DC deviation of VOUT from 1.20 V plus the peak ripple over the last 100 cycles. A run whose rail or pass current is not steady prints no figure, and the bench moves the starting rail by a secant step and runs again.

300 cycles cannot show the regulator moving. The output capacitor holds VOUT for microseconds, so every RF run reads steady at VOUT because it starts from the regulator's own operating point. The accuracy therefore comes from that operating point, and the RF run adds only the ripple and the rail's current balance. Start-up, wake and the loop's phase margin are judged by their own benches.

The sensitivity and stress benches start from the same kind of operating point. The quiescent and loop decks are plain decks and cannot run the trim search, so they take trim code 8, the middle of the range. A deck run with `--at code=N` takes another code.

## Use

    make sim     # the chain bench at tt, 0 dBm and 5 uA
    make test    # pytest, then signoff run on each configuration in signoff/

`make netlist` netlists the six leaves from xschem/ into build/xschem/. `make blocks` runs the block decks in benches/blocks/ at the corner each names and prints their figures.

The project needs `signoff` (the project's sign-off command), ngspice, xschem, GNU make, Python 3 with pytest, and the sky130A kit under $PDK_ROOT. .ci/run checks for each of them, installs pytest when it is missing, and then calls `make test`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | the six leaf schematics |
| spice/ | the hand-written top level, hagrect.spice |
| benches/ | the decks of the sign-off benches and the application network (source, L-match, external capacitors) |
| benches/blocks/ | block decks, design aids run by `make blocks` |
| python/hagrect/ | the command benches, the trim search, bisection, steadiness test and device-voltage scan |
| tests/ | pytest cases, test inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the project's configuration, the copy of the specification's limits and the list of open items |
| doc/ | the design review table and design notes |
