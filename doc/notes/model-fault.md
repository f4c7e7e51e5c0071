# The model's circuit fault

The planted fault tests/faults/multiplier_hold_capacitor_on_n1.patch draws and netlists the first hold capacitor C2 on the pumping node N1 instead of the hold node N2. Schematic and layout agree, so DRC and LVS pass. N1 then has 1.5 pF to VSS beside its 1.5 pF coupling capacitor, and N2 holds nothing. The fault's row is efficiency, the pump deck's efficiency at -8 dBm into a rail held at 1.40 V, which signoff reruns at every corner.

## Runs

We applied the patch to a copy of the repository, rebuilt it with `make netlist layout`, and ran these commands:
- `signoff run -j 2 signoff/multiplier.toml` (pump deck on the extracted multiplier, three corners)
- `signoff sim CONFIG model_curve --corner tt --at pav_dbm=-8 --at iload=10e-6`, with CONFIG a configuration outside the repository that includes signoff/hagrect.toml and adds the model_curve bench
- the model's parameters and least power from the Characterization class of python/hagrect/benches/characterize.py in that run's folder

The figures without the fault are from `signoff sim signoff/hagrect.toml sensitivity --corner tt`, the pump row of the same configuration and the same model_curve command on the unchanged design. All are on the extracted multiplier.

| Figure at tt | Without the fault | With the fault |
|---|---|---|
| pump efficiency at -8 dBm into 1.40 V, transistors | 27.5% | -0.005% |
| pump efficiency at -8 dBm into 1.40 V, model | 27.4% | 0 (no current at any rail) |
| coupling share C_c / (C_c + C_p), mean of N1 and N3 | 0.957 | 0.722 |
| parasitic capacitance at the worse pumping node | 73 fF | 1611 fF |
| extracted wire capacitance at that node | 47 fF | 111 fF |
| input capacitance at RF_IN | 162 fF | 886 fF |
| model's least power for 1.35 V at 10.8 uA | -12.57 dBm | +14.1 dBm |

The efficiency row fails at all three corners (from -0.0051% to -0.0047%). The small negative figure is the held rail's leakage back into the multiplier. The model moves with the fault because it reads C_p from the netlist and the input capacitance from a small-signal run of that netlist. With 886 fF at RF_IN the held L-match no longer resonates, and the model needs +14 dBm where it needed -12.6 dBm.

## A milder slip that no row catches

We first tried the slip that the plan names, the four diodes drawn and netlisted as standard-threshold nfet_01v8. At L = 0.15 um the kit's standard device has nearly the threshold of the low-threshold one, so the pump loses little:

| Figure | nfet_01v8_lvt | nfet_01v8 |
|---|---|---|
| pump efficiency at tt, transistors | 27.5% | 25.9% |
| pump efficiency at ss_cold, transistors | 26.2% | 24.3% |
| sensitivity at tt, transistors | -12.5 dBm | -12.0 dBm |
| sensitivity at tt, model | -12.57 dBm | -12.23 dBm |
| fitted V_th at tt | 0.461 V | 0.491 V |
| fitted beta at tt | 28.4 mA/V^2 | 20.9 mA/V^2 |

The model followed this slip too (0.22 dB from the transistors). No row fails under it, so it cannot serve as a planted fault, and we did not keep it.
