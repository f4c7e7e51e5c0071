# Reference noise at the output

The model gives the reference's noise at VOUT as an estimate from one .noise run. The measurement is `reference_noise(setting, code)` in python/hagrect/noise.py, and the command bench python/hagrect/benches/noise.py runs it after the trim search.

## Method

- One deck holds the whole front end at the trim rail of 1.40 V from an ideal source, with RF_IN grounded, EN and the trim pins tied to the rail or ground for the code, the 10 nF storage capacitor at VOUT and a 240 kOhm load (5 uA at 1.20 V). The temperature is the corner's.
- We probe `v(xdut.vref)` in the front end rather than load the reference alone. VREF then sees the OTA's real input device (XM2 of the OTA, nfet_01v8_lvt W=4 L=2) at its own operating point, with no estimated load to keep in step with the schematic.
- An operating point before the noise run gives the divider's gain VOUT/VREF at the trim code.
- The noise run sweeps the band at 20 points a decade and asks ngspice for each device's integrated contribution (the last argument of `noise`, points per summary, set to 1). We read the spectrum with `wrdata` and the noise2 plot with `print all` into a file.
- We integrate the spectrum ourselves, in straight log-log segments, and require it to agree with ngspice's total within 2%. We also require the devices' contributions to add up, in power, to the total within 2%.
- The estimate at VOUT is the integrated VREF noise times the divider's DC gain. It leaves out the OTA's and the divider's own noise and the loop's response.
- The rail source is ideal, so the figure is the reference's own noise and holds no rail noise.

## Band

We integrate from 10 Hz to 100 kHz, the band in which regulator output noise is customarily quoted, so that an integrator can set the figure beside other regulators.

- Below 1 kHz the density falls as 1/sqrt(f), which is flicker noise. Each decade below 10 Hz adds the same power. Extending the tt spectrum's slope down to 1 Hz raises the VREF figure by about 5%. We count that part as slow drift.
- The reference's output filter (R5 to R12 with C1) rolls the density off above about 5 kHz in every spectrum.
- The loop's unity-gain frequency lies inside the band (table below). Above it the regulator no longer follows VREF, so the estimate, which applies the DC gain at every frequency, reads high. Integrating the same spectra only up to the unity-gain frequency lowered the VREF figure by 1 to 4% at the three corners in the run at commit 0402f56.

## Resistor check

The function raises when the poly resistors inside the reference (rbody and rhead of each res_high_po, twelve resistors on the schematic and 56 strips on the extraction) give a contribution that is zero, missing or not finite, or when the total is missing or not finite. At every corner below the resistors made noise. They give 23 to 25% of VREF's noise power in the band. In the run at commit 0402f56, on the schematic reference, the output filter gave about two thirds of that and R1 to R4 the rest, the reference's own devices gave 99.97% of the total, and the largest single contributor was XM1, the diode-connected nfet on VBN, with 37 to 41% of the power, then the mirror pfets XM10 and XM12.

We also ran the tt deck by hand on a copy of the kit's resistor models, outside the project, with `noisy=0` on the rhead and rbody lines. ngspice then leaves the resistors out of the noise2 plot, and the function stops with "the noise run lists no resistor of the reference".

## Figures

All six blocks are extracted layout, with the wells leaf as a schematic. The spot densities are VREF's.

| corner | trim code | gain VOUT/VREF | VREF, uV rms | VOUT estimate, uV rms | resistor share, % | 100 Hz, nV/sqrt(Hz) | 1 kHz, nV/sqrt(Hz) | 10 kHz, nV/sqrt(Hz) | loop unity gain, kHz |
|---|---|---|---|---|---|---|---|---|---|
| tt | 9 | 1.815 | 91.0 | 165 | 23.9 | 2275 | 1055 | 416 | 29.8 |
| ss_cold | 7 | 1.760 | 84.6 | 149 | 22.8 | 2234 | 1036 | 355 | 31.7 |
| ff_hot | 11 | 1.877 | 101.5 | 191 | 24.5 | 2395 | 1106 | 498 | 25.3 |

The noise figures were first made by `signoff sim CONFIG noise --corner CORNER` with a configuration outside the project that added the noise bench. The sensitivity bench now prints the same figures at every corner, and the full CI run at commit 703541b gave the values of the table. With the reference, OTA, pass device and divider as schematics (CI run at commit 0402f56) the estimates at VOUT were 168, 151 and 195 uV rms. `make curves` runs the noise bench from benches/curves/curves.toml and draws the spectra.

The loop's unity-gain frequency at the same rail, load and trim code comes from `signoff sim signoff/hagrect.toml loop --corner CORNER --at vdd=1.40 --at iload=5e-6 --at code=CODE`, at commit 703541b.
