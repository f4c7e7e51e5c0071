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

The datasheet (doc/datasheet.md) gives the electrical characteristics, typical curves, trim table and layout for an integrator.

Every figure below comes from one full run of .ci/run in a fresh clone with an empty HOME, at commit 0402f56. In that run signoff/hagrect.toml simulated the multiplier and the clamp from their extracted layouts (Magic, capacitance only) and the wells leaf, reference, OTA, pass device and divider from their schematics. The Netlist column says which of the two drawn blocks each row's bench holds. Each cell gives the worst value at that corner over the row's conditions and mismatch samples. The chain, sensitivity, stress, startup and wake figures are printed by the project's own command benches. Two more full runs after clean-ups of the model's code, at commits 92963d7 and 559768c, gave the same values.csv in 742 s and 788 s. The figures that did not change agree with the two earlier full runs at commits 427f9c3 and c0fcca7.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| function_typical, output error at 0 dBm and 5 uA | at most 5% | 0.53% | not run | not run | multiplier and clamp extracted | met |
| function, the same at every corner | at most 5% | 0.53% | 0.31% | 0.74% | multiplier and clamp extracted | met |
| vout_error, -8 and +10 dBm, 0 and 10 uA, 8 mismatch samples | at most 5% | 0.86% | 1.03% | 2.25% | multiplier and clamp extracted | met |
| regulation, least available power for 1.35 V at 10 uA | at most -8 dBm | -12.5 dBm | -12.0 dBm | -12.5 dBm | multiplier and clamp extracted | met |
| stress, largest terminal-pair voltage at +10 dBm | at most 1.95 V | 1.727 V | 1.786 V | 1.655 V | multiplier and clamp extracted | met |
| efficiency, pump at -8 dBm into 1.40 V | at least 12% | 27.5% | 26.2% | 28.9% | multiplier extracted | met |
| quiescent current at 1.40 V | at most 2 uA | 0.93 uA | not run | not run | multiplier and clamp extracted | met |
| phase_margin, regulator, 0 and 10 uA, 1.35 and 1.95 V | at least 50 deg | 71.6 deg | 69.5 deg | 74.5 deg | neither (regulator blocks only) | met |
| startup, 10 us ramp to 1.5 V, 0 and 10 uA | at most 200 us | 75.5 us | 92.5 us | 54.1 us | multiplier and clamp extracted | met |
| model_agreement, model against transistors on sensitivity | at most 1.5 dB | 0.07 dB | 0.34 dB | 0.17 dB | multiplier and clamp extracted | met |
| efficiency_stretch | at least 20% | 27.5% | not run | not run | multiplier extracted | met (stretch) |
| sensitivity_stretch | at most -12 dBm | -12.5 dBm | not run | not run | multiplier and clamp extracted | met (stretch) |
| clamp_phase_margin, 3 mA pump current | at least 50 deg | 61.7 deg | 59.1 deg | 64.1 deg | clamp extracted | met |
| clamp_phase_margin_light, eleven currents from 10 uA to 2 mA | at least 50 deg | 61.2 deg | 60.0 deg | 62.2 deg | clamp extracted | met |
| clamp_step, peak rail for a 3 mA step | at most 1.95 V | 1.789 V | 1.871 V | 1.678 V | clamp extracted | met |
| wake, EN at 1.40 V on the pump's current at -8 dBm | at most 1 ms | 0.369 ms | 0.396 ms | 0.346 ms | multiplier and clamp extracted | met |

The last four rows are the project's own. signoff's own table labels every row "met on the schematic", because some blocks of each bench stay schematics. The model's sensitivity is -12.57, -12.34 and -12.67 dBm at tt, ss_cold and ff_hot, below the transistors' at every corner. The same bench prints the reference's noise at VOUT as an estimate from .noise, 168, 151 and 195 uV rms from 10 Hz to 100 kHz.

Both planted circuit faults are caught in the same run. The reference diode drawn four times too wide fails function_typical (11.7% at tt). The first hold capacitor drawn on N1 instead of N2 fails efficiency at every corner (-0.005% at tt), and moves the model's coupling share from 0.957 to 0.722 (see the note on the model's fault). The verdict of signoff/hagrect.toml is SIGNOFF PASS. In that run signoff/pending listed the datasheet, which was written afterwards, and the passives crossing, the project's own 'tool:' row.

### Drawn blocks

| Block | Area (lvs figure) | Configuration | Row on the block alone | tt | ss_cold | ff_hot | Verdict |
|---|---|---|---|---|---|---|---|
| multiplier | 7346.9 um2 | signoff/multiplier.toml | pump efficiency at -8 dBm into 1.40 V, at least 12% | 27.5% | 26.2% | 28.9% | SIGNOFF PASS |
| clamp | 9772.4 um2 | signoff/clamp.toml | step peak with VBN from a bench bias, at most 1.95 V | 1.787 V | 1.877 V | 1.662 V | SIGNOFF PASS |

Both passed zero DRC errors in the KLayout and Magic decks and an LVS match in the same run. The planted layout fault, a deep n-well ring tied to N3 inside the multiplier's layout, is caught by LVS as a short between the ports N3 and DNW4. doc/layout/multiplier.png and doc/layout/clamp.png show the drawn blocks. They are generated by `make pictures` (doc/layout/render.py, with KLayout) from the built GDS.

The external L-match is 111.3 nH (series resistance for Q = 40) and 115.9 fF. It was tuned once on the extracted multiplier at tt, at the sensitivity point (1.35 V rail, 10 uA), and is held for every corner and row. Once drawn, the multiplier's schematic holds neither the well capacitance nor the estimated wire loads, so it has about 100 fF less at RF_IN than the layout and sits far off this match. A run with `--schematic` therefore does not pump and has no meaning for the RF rows.

### Budgets

| Budget | Limit | Measured |
|---|---|---|
| one 300-cycle RF run on the extracted blocks (chain at tt, -8 dBm, 10 uA, mismatch sample 8, in the CI run) | 40 s | 11.7 s |
| one chain run (`make sim`, two RF runs, on an idle machine, at commit c0fcca7) | 70 s | 35.3 s |
| the sensitivity bench at one corner, model and noise estimate included, in the CI run | 6 min | 85 to 88 s |
| CI wall time of .ci/run on 8 cores | 30 min | 755 s |
| signoff/hagrect.toml, signoff/multiplier.toml and signoff/clamp.toml in that run | 2 min each for the analog ones | 737 s, 6 s and 8 s |

In the CI run 7 of 99 chain runs needed one RF run, 62 needed two, 28 needed three and 2 needed four.

## How the RF benches work

The chain bench chooses the trim code at 27 C, with no mismatch, a 1.40 V rail and a 5 uA load, and holds it for the row. It estimates the rail's equilibrium from two short pump runs with the rail held and from the front end's DC consumption against the rail. It then starts the whole circuit from its DC operating point at that rail, with the RF off, and runs 300 carrier cycles (333 ns). The figure is the DC deviation of VOUT from 1.20 V plus the peak ripple over the last 100 cycles. A run whose rail or pass current is not steady prints no figure, and the bench moves the starting rail by a secant step and runs again.

300 cycles cannot show the regulator moving. The output capacitor holds VOUT for microseconds, so every RF run reads steady at VOUT because it starts from the regulator's own operating point. The accuracy therefore comes from that operating point, and the RF run adds only the ripple and the rail's current balance. Start-up, wake and the loop's phase margin are judged by their own benches.

The sensitivity and stress benches start from the same kind of operating point. The quiescent and loop decks are plain decks and cannot run the trim search, so they take trim code 8, the middle of the range, and the table above gives their figures at that code. A deck run with `--at code=N` takes another code. At the codes that the chain chooses at 0 dBm and 5 uA (9 at tt, 7 at ss_cold, 11 at ff_hot), the quiescent current is 0.937 uA with the multiplier and clamp extracted (`signoff sim signoff/hagrect.toml quiescent --corner tt --at code=9`). The least phase margins are 71.9, 69.3 and 75.2 degrees (`signoff sim signoff/hagrect.toml loop --corner CORNER --at code=8,N`, schematic, as the loop deck holds no drawn block).

## The model

python/hagrect/model.py predicts the rail and the pump efficiency against available power from V_n = n(V_i - V_d) and V_d = sqrt(2I/beta) + V_th, with the capacitive division at the pumping nodes, the drop taken at the peak current of pulse conduction, and the L-match with its coil loss in front. The sensitivity bench fits its parameters at each corner from block simulations of the netlist that signoff hands it (python/hagrect/benches/characterize.py): the first diode's DC curve, the pumping nodes' capacitances, the input capacitance and the front end's consumption against the rail. It prints the model's sensitivity beside the transistors', their difference as model_error_db, and the model with each of its two terms left out. The model_curve bench gives the model's rail and efficiency at any input power for `make sweeps`. The datasheet describes the model further.

## Use

    make sim                                   # the chain bench at tt, 0 dBm and 5 uA
    make sim CORNER=ss_cold PAV_DBM=-8 ILOAD=10e-6   # the same at another point
    make test                                  # pytest, then signoff run on each configuration in signoff/
    make crossings                             # the short benches at the crossings of the specification's ranges
    make sweeps                                # rail, efficiency and output error against input power, extracted and model
    make curves                                # start-up, wake, clamp current, reference noise and output against load
    make montecarlo                            # DC output error after trim, 100 mismatch samples a corner

`make netlist` netlists the seven leaves from xschem/ into build/xschem/. `make layout` runs the Magic scripts in layout/ and writes the multiplier's and the clamp's .mag and .gds files into build/layout/. `make pictures` renders them to doc/layout/. `make blocks` runs the block decks in benches/blocks/ at the corner each names and prints their figures. The last four targets run outside CI on two cores, keep their runs under build/, and write their tables and pictures into doc/datasheet/, failures included. Their results are in the datasheet and in the notes on crossings, sweeps and the Monte Carlo runs. The model side of the sweeps alone is rerun by `make sweeps SOURCES=model`.

The project needs `signoff` (the project's sign-off command), ngspice, xschem, Magic, GNU make, Python 3 with pytest, and the sky130A kit under $PDK_ROOT. `make pictures` also needs KLayout, and `make sweeps`, `make curves` and `make montecarlo` need matplotlib for Python 3, which CI does not use. .ci/run checks for each tool that CI uses, installs pytest when it is missing, builds the netlists and layouts, and then calls `make test`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | the seven leaf schematics, the six blocks and the multiplier's wells leaf |
| spice/ | the hand-written top level, hagrect.spice |
| layout/ | the Magic scripts of the multiplier and the clamp, and the drawing procedures they share |
| benches/ | the decks of the sign-off benches and the application network (source, L-match, external capacitors) |
| benches/blocks/ | block decks, design aids run by `make blocks` |
| benches/crossings/, benches/sweeps/, benches/curves/, benches/montecarlo/ | the configurations and scripts of the targets outside CI |
| python/hagrect/ | the model, the command benches, the trim search, bisection, steadiness test, device-voltage scan, match calculation, noise estimate and the collectors of the targets outside CI |
| tests/ | pytest cases, test inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the project's configurations, the copy of the specification's limits and the list of open items |
| doc/ | the datasheet, the design review table, design notes and the generated layout pictures |
| doc/datasheet/ | the generated tables and pictures of the targets outside CI, with their plotting scripts |
