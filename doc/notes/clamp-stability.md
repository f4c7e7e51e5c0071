# Clamp stability

The clamp closes a loop on the 10 nF rail. The rail capacitor integrates the difference between pump and shunt current, so the loop already has one pole at the origin, and SENSE adds a second. SENSE must therefore follow the rail with a flat response near the crossover. A 2 pF MIM capacitor from VRAIL to SENSE provides this lead, and a 2 pF MIM capacitor from STACK to VSS speeds up the response to a fast step.

## Benches

- The loop bench feeds the rail from an ideal 3 mA source, the design value of the pump's largest current at +10 dBm. It opens the loop at the clamp's pin, where a 1 GH inductor sets the DC point and a 1 F capacitor applies the test signal. A copy of the rail network takes the clamp's AC current, and its voltage is the loop gain.
- We left out the pump's output resistance. With 10 kOhm across the source the margin at tt moved by less than 0.1 degree.
- The step bench starts from the clamp's own point with 1 uA of feed and steps the pump by 3 mA in 1 ns. It prints the peak rail over 50 us.
- We hold the phase margin to at least 50 degrees, as for the regulator, and the peak to 1.95 V.

## Results

Schematic, with the reference in place, runs of clamp_loop and clamp_step at each corner through `signoff sim signoff/hagrect.toml clamp_loop clamp_step --corner CORNER`:

| Corner | Margin at 3 mA (deg) | Crossover at 3 mA (kHz) | Least margin, 0.1 to 1 mA (deg) | Rail before step (V) | Peak rail (V) |
|---|---|---|---|---|---|
| tt | 61.9 | 775 | 51.7 at 0.3 mA | 1.642 | 1.838 |
| ss_cold | 63.1 | 776 | 50.1 at 0.1 mA | 1.733 | 1.925 |
| ff_hot | 61.3 | 780 | 53.4 at 0.3 mA | 1.515 | 1.720 |

## First cuts

- Without the lead capacitor the clamp loop bench gave 22 degrees at tt, 21 at ss_cold and 24 at ff_hot. That cut had one mirror unit, one sink unit and 4.6 MOhm. The crossover at 0.6 MHz lay far above the pole at SENSE.
- A 1 pF lead raised the margin to 74 degrees, but the peak in the step bench at ss_cold rose from 1.95 V to 2.00 V. The lead adds capacitance at SENSE, and the mirror's small current then charges it more slowly during the step.
- We raised the mirror, the sink and the pull-down current four times and added 10 pF on STACK, so that the mirror sees the whole rail step on its gate for about 1 us. The next section brings STACK's capacitor down to 2 pF.

## Light pump currents

The margin is lowest at light pump currents, where the shunt's transconductance and so the crossover are lower. The project's row clamp_phase_margin_light asks for 50 degrees at 0.1, 0.3 and 1 mA of pump current. The attempts below ran the clamp_loop and clamp_step benches through signoff sim, on the schematic, with an ideal 50 nA bias in place of the reference while the reference was reworked.

| Attempt | 0.3 mA margin (deg), tt / ss_cold / ff_hot | Step peak at ss_cold (V) | Outcome |
|---|---|---|---|
| 2 pF lead, 10 pF on STACK (first cut) | 42.3 / 41.0 / 44.9 | 1.917 | margin missed |
| 4 pF lead, 10 pF on STACK | 48.8 at tt | not run | margin missed |
| 6 pF lead, 10 pF on STACK | 53.9 / 53.9 / 54.8 | 1.967 | step limit missed |
| 2 pF lead, 2 pF on STACK | 51.7 / 50.5 / 54.3 | 1.931 | kept |
| 2 pF lead, 4 pF on STACK | 48.8 / 47.3 at tt and ss_cold | 1.924 | margin missed |
| 2 pF lead, nothing on STACK | 44.3 / 43.3 / 47.0 | 1.956 | both missed |

The lead capacitor holds the margin at light currents but slows the step response, because the mirror's small current must also charge it. The capacitor on STACK shapes the mirror's path, and about 2 pF is best for both. With the ideal bias, a sweep at ss_cold gave 49.4 degrees at 0.1 mA, one degree short. With the reworked reference in place of the ideal bias the same point gives 50.1 degrees (Results above), so the row is met on the schematic with a margin of only 0.1 degree. Extraction will move it, and the drawn clamp must be run again on this row.
