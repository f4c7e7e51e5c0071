# Clamp stability

The clamp closes a loop on the 10 nF rail. The rail capacitor integrates the difference between pump and shunt current, so the loop already has one pole at the origin, and SENSE adds a second. SENSE must therefore follow the rail with a flat response near the crossover. A 2 pF MIM capacitor from VRAIL to SENSE provides this lead, and a 10 pF MIM capacitor from STACK to VSS speeds up the response to a fast step.

## Benches

- The loop bench feeds the rail from an ideal 3 mA source, the design value of the pump's largest current at +10 dBm. It opens the loop at the clamp's pin, where a 1 GH inductor sets the DC point and a 1 F capacitor applies the test signal. A copy of the rail network takes the clamp's AC current, and its voltage is the loop gain.
- We left out the pump's output resistance. With 10 kOhm across the source the margin at tt moved by less than 0.1 degree.
- The step bench starts from the clamp's own point with 1 uA of feed and steps the pump by 3 mA in 1 ns. It prints the peak rail over 50 us.
- We hold the phase margin to at least 50 degrees, as for the regulator, and the peak to 1.95 V.

## Results

Schematic, VBN from an ideal 50 nA unit diode:

| Corner | Phase margin (deg) | Crossover (kHz) | Rail before step (V) | Peak rail (V) |
|---|---|---|---|---|
| tt | 56.7 | 766 | 1.645 | 1.821 |
| ss_cold | 58.0 | 771 | 1.742 | 1.917 |
| ff_hot | 56.4 | 762 | 1.506 | 1.689 |

## First cuts

- Without the lead capacitor the clamp loop bench gave 22 degrees at tt, 21 at ss_cold and 24 at ff_hot. That cut had one mirror unit, one sink unit and 4.6 MOhm. The crossover at 0.6 MHz lay far above the pole at SENSE.
- A 1 pF lead raised the margin to 74 degrees, but the peak in the step bench at ss_cold rose from 1.95 V to 2.00 V. The lead adds capacitance at SENSE, and the mirror's small current then charges it more slowly during the step.
- We raised the mirror, the sink and the pull-down current four times and added 10 pF on STACK. The mirror then sees the whole rail step on its gate for about 1 us. With 2 pF of lead this gives the results above.

## Open point

The margin is lowest at medium pump currents, where the shunt's transconductance and so the crossover are lower. At 300 uA the loop bench gives 42.3 degrees at tt, 41.0 at ss_cold and 44.9 at ff_hot. At 30 uA it gives 64.8, 58.7 and 73.5 degrees. In a trial without the wire loads, a 4 pF lead raised the 300 uA margin at ss_cold to 47.6 degrees, but the step peak at ss_cold then reached 1.94 V, too close to the limit. The binding rows are at 3 mA, so the 2 pF lead stands for now.
