# Clamp stability

The clamp closes a loop on the 10 nF rail. The rail capacitor integrates the difference between pump and shunt current, so the loop already has one pole at the origin, and SENSE adds a second. SENSE must therefore follow the rail with little phase lag over the whole range of crossover frequencies, which runs from about 20 kHz at 10 uA of pump current to about 1 MHz at 3 mA, because the shunt's transconductance grows with its current.

The lead network from VRAIL to SENSE is 2 pF of MIM in series with 190 kOhm of res_high_po. Near the crossover SENSE then sits on a divider between the rail and the pull-down string, so it swings about twice the rail instead of a capacitive fraction of it. At ss_cold the gain from the rail to SENSE falls from about 6 at DC to a plateau of about 2 between 0.3 and 1 MHz, where the capacitive lead alone gave 0.9, and SENSE lags the rail by 18 degrees at the crossover for 10 uA, 29 degrees for 0.1 mA and 31 degrees for 3 mA. A 3 pF MIM from STACK to VSS holds the mirror's gate while the rail steps, so the mirror sees the whole step at first.

## Benches

- The loop bench feeds the rail from an ideal current source, at 3 mA (the design value of the pump's largest current at +10 dBm) for clamp_phase_margin and at eleven currents from 10 uA to 2 mA for clamp_phase_margin_light. It opens the loop at the clamp's pin, where a 1 GH inductor sets the DC point and a 1 F capacitor applies the test signal. A copy of the rail network takes the clamp's AC current, and its voltage is the loop gain.
- We left out the pump's output resistance. With 10 kOhm across the source the margin at tt moved by less than 0.1 degree.
- The step bench starts from the clamp's own point with 1 uA of feed and steps the pump by 3 mA in 1 ns. It prints the peak rail over 50 us.
- The rows hold the phase margin to at least 50 degrees, as for the regulator, and the peak to 1.95 V. We design for 55 degrees with the estimated wire loads on SENSE and STACK doubled (20 fF and 10 fF), and for a peak of at most 1.90 V, so that extraction has room.

## Results

Schematic with the estimated wire loads doubled and the reference in place, runs of `signoff sim signoff/hagrect.toml clamp_loop clamp_step --corner CORNER`:

| Corner | Margin at 3 mA (deg) | Least margin, 10 uA to 2 mA (deg) | Rail before step (V) | Peak rail (V) | Rail after 50 us (V) |
|---|---|---|---|---|---|
| tt | 62.1 | 61.1 at 0.1 mA | 1.634 | 1.788 | 1.704 |
| ss_cold | 59.6 | 60.1 at 50 uA | 1.725 | 1.870 | 1.786 |
| ff_hot | 64.4 | 62.2 at 0.12 mA | 1.509 | 1.676 | 1.593 |

| Pump current | 10 uA | 20 uA | 50 uA | 0.1 mA | 0.12 mA | 0.15 mA | 0.2 mA | 0.3 mA | 0.5 mA | 1 mA | 2 mA | 3 mA |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt (deg) | 76.0 | 68.1 | 61.6 | 61.1 | 61.5 | 62.1 | 63.2 | 64.8 | 66.8 | 67.8 | 65.3 | 62.1 |
| ss_cold (deg) | 72.0 | 64.4 | 60.1 | 61.3 | 62.0 | 63.1 | 64.5 | 66.4 | 68.2 | 67.9 | 63.6 | 59.6 |
| ff_hot (deg) | 80.5 | 73.2 | 64.9 | 62.3 | 62.2 | 62.3 | 62.7 | 63.7 | 65.3 | 67.1 | 66.5 | 64.4 |

With the first estimate of the wire loads (10 fF and 5 fF) the least margin rose by about 0.4 degree. With 100 fF on SENSE and 50 fF on STACK it fell to 56.6 degrees, at 3 mA and ss_cold, and the peak rose to 1.874 V.

## Extracted clamp

With the clamp drawn (clamp layout note) the estimated wire loads left the schematic, and signoff/hagrect.toml gives the clamp its layout, so these runs simulate the extracted clamp with the schematic reference, `signoff sim signoff/hagrect.toml clamp_loop clamp_step --corner CORNER`:

| Corner | Margin at 3 mA (deg) | Least margin, 10 uA to 2 mA (deg) | Rail before step (V) | Peak rail (V) | Rail after 50 us (V) |
|---|---|---|---|---|---|
| tt | 61.7 | 61.2 at 0.1 mA | 1.634 | 1.789 | 1.704 |
| ss_cold | 59.1 | 60.0 at 50 uA | 1.725 | 1.871 | 1.786 |
| ff_hot | 64.1 | 62.2 at 0.12 mA | 1.508 | 1.678 | 1.593 |

| Pump current | 10 uA | 20 uA | 50 uA | 0.1 mA | 0.12 mA | 0.15 mA | 0.2 mA | 0.3 mA | 0.5 mA | 1 mA | 2 mA | 3 mA |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt (deg) | 75.5 | 67.5 | 61.4 | 61.2 | 61.6 | 62.3 | 63.3 | 65.0 | 66.9 | 67.8 | 65.0 | 61.7 |
| ss_cold (deg) | 71.4 | 63.9 | 60.0 | 61.4 | 62.2 | 63.2 | 64.6 | 66.5 | 68.2 | 67.7 | 63.1 | 59.1 |
| ff_hot (deg) | 80.0 | 72.6 | 64.5 | 62.3 | 62.2 | 62.3 | 62.8 | 63.8 | 65.5 | 67.3 | 66.4 | 64.1 |

The extraction puts 39 fF of wiring on SENSE, about twice the doubled estimate, and the least margin fell by 0.5 degree at 3 mA and ss_cold. The stress bench on the extracted clamp (`signoff sim signoff/hagrect.toml stress --corner CORNER`) gave 1.845 V at tt, 1.897 V at ss_cold and 1.787 V at ff_hot, against 1.95 V.

## First cuts

- Without the lead capacitor the clamp loop bench gave 22 degrees at tt, 21 at ss_cold and 24 at ff_hot. That cut had one mirror unit, one sink unit and 4.6 MOhm. The crossover at 0.6 MHz lay far above the pole at SENSE.
- A 1 pF lead raised the margin to 74 degrees, but the peak in the step bench at ss_cold rose from 1.95 V to 2.00 V. The lead adds capacitance at SENSE, and the mirror's small current then charges it more slowly during the step.
- We raised the mirror, the sink and the pull-down current four times and added 10 pF on STACK, so that the mirror sees the whole rail step on its gate for about 1 us.

## Capacitors alone

The row clamp_phase_margin_light first asked for 50 degrees at 0.1, 0.3 and 1 mA of pump current. The attempts below ran the clamp_loop and clamp_step benches through signoff sim, on the schematic, with an ideal 50 nA bias in place of the reference while the reference was reworked.

| Attempt | 0.3 mA margin (deg), tt / ss_cold / ff_hot | Step peak at ss_cold (V) | Outcome |
|---|---|---|---|
| 2 pF lead, 10 pF on STACK (first cut) | 42.3 / 41.0 / 44.9 | 1.917 | margin missed |
| 4 pF lead, 10 pF on STACK | 48.8 at tt | not run | margin missed |
| 6 pF lead, 10 pF on STACK | 53.9 / 53.9 / 54.8 | 1.967 | step limit missed |
| 2 pF lead, 2 pF on STACK | 51.7 / 50.5 / 54.3 | 1.931 | kept |
| 2 pF lead, 4 pF on STACK | 48.8 / 47.3 at tt and ss_cold | 1.924 | margin missed |
| 2 pF lead, nothing on STACK | 44.3 / 43.3 / 47.0 | 1.956 | both missed |

The cut that was kept gave 50.1 degrees at 0.1 mA and ss_cold with the reference in place, but a finer sweep gave 49.9 degrees at 0.12 and 0.15 mA, between the row's sample points (`signoff sim signoff/hagrect.toml clamp_loop --corner ss_cold --at ipump=1e-4,1.5e-4,2e-4`). The row now samples eleven currents from 10 uA to 2 mA.

The capacitive lead cannot hold both rows. SENSE must gain about 6 at DC for the knee, while the lead alone gives less than 1 at high frequency. A single step of that size between the two frequencies costs about 45 degrees at its centre, and the crossover passes through it as the pump current grows.

## Redesign

The attempts below ran on the schematic with the wire loads doubled and the reference in place. They used hand runs of the clamp_loop and clamp_step decks at the twelve pump currents of the two rows, with the same headers as signoff sim. Each margin is the least over the twelve currents, with the current where it occurs.

| Attempt | Least margin (deg), tt / ss_cold / ff_hot | Step peak at ss_cold (V) | Outcome |
|---|---|---|---|
| 2 pF lead, 2 pF on STACK, 1.17 MOhm pull-down (as before) | 51.3 at 0.2 mA / 49.8 at 0.15 mA / 53.3 at 0.3 mA | 1.926 | both missed |
| nfet_01v8_lvt follower (W 4, L 0.5) driving the shunt's gate, four VBN units and 1.17 MOhm on the gate, 0.70 MOhm on SENSE | 47.8 at 0.5 mA / 46.3 at 0.3 mA / 50.0 at 1 mA | 2.122 | both missed; the follower's gate-source voltage lifts the rail at 3 mA to 1.95 V at ss_cold |
| follower (W 10, L 0.5), 1.88 MOhm and two units on SENSE, 1 pF lead with 234 kOhm in series, 3 pF on STACK (best of 27 follower cuts) | 57.3 / 56.9 / 57.8 | 1.880 | met, but the follower conducts below the knee and takes the ff_hot current at 1.45 V from 0.35 to 0.45 uA |
| 10 pF with 0.94 MOhm in series from SENSE to VSS | 63.5 at 1 mA / 62.5 at 1 mA / 65.4 at 2 mA | 1.938 | step missed |
| 2 pF lead with 234 kOhm in series | 60.1 at 3 mA / 56.8 at 3 mA / 63.3 at 0.12 mA | 1.877 | met, thin at 3 mA |
| 2 pF lead with 187 kOhm in series (one 200 um strip) | 60.5 at 0.1 mA / 59.5 at 50 uA / 61.9 at 0.12 mA | 1.883 | met |
| as above, 3 pF on STACK | 62.2 at 0.1 mA / 59.8 at 3 mA / 63.4 at 0.15 mA | 1.878 | met |
| as above, 0.25 or 0.5 pF more directly from VRAIL to SENSE | least 59.2 and 58.4 | 1.889 and 1.898 | step margin lost |
| as above, lead resistor and pull-down of 100 um strips (190 kOhm, fourteen strips of 1.33 MOhm) | 61.1 at 0.1 mA / 59.6 at 3 mA / 62.2 at 0.12 mA | 1.869 | kept |
| as above, sixteen pull-down strips (1.52 MOhm) | 59.6 at 0.1 mA / 58.4 at 50 uA / 60.5 at 0.12 mA | 1.860 | met, but the ff_hot current at 1.50 V rose from 0.61 to 0.75 uA |

The series resistor sets a real zero in the lead. A smaller resistor slows the step, because SENSE then follows the rail by little more than the capacitive fraction (1.889 V with 117 kOhm). A larger one forms a pole with the shunt's gate capacitance that costs margin at 3 mA (56.8 degrees at ss_cold with 234 kOhm). The larger pull-down raises the DC gain, which lowers the rail at 3 mA by 16 mV at ss_cold and with it the step peak, while the current at 1.45 V stays below the knee at ff_hot.

## Stress at +10 dBm

The old 2 pF lead also coupled the carrier ripple of the rail onto the shunt's gate, so the shunt absorbed part of it. Through the series resistor SENSE no longer follows at 900 MHz. In a hand run of the stress bench's last RF deck at ss_cold, with the rail started at 1.775 V, the ripple on VRAIL grew from 66 to 97 mV peak to peak with the new lead, and the reverse voltage of the multiplier's last diode (the worst pair, between VRAIL and N3) rose from 1.918 to 1.926 V. The stress row itself went from 1.905 to 1.926 V. A 1 pF MIM from VRAIL to VSS in the clamp takes it back. It leaves the clamp loop and the step unchanged to within 0.1 degree and 1 mV.

Schematic, `signoff sim signoff/hagrect.toml stress --corner CORNER`:

| Clamp | tt (V) | ss_cold (V) | ff_hot (V) |
|---|---|---|---|
| as before (2 pF lead, 2 pF on STACK) | not run | 1.905 | not run |
| series resistor in the lead, no bypass | not run | 1.926 | not run |
| as above, 0.25 pF directly from VRAIL to SENSE | not run | 1.905 | not run |
| as above, 1 pF bypass from VRAIL to VSS (kept) | 1.847 | 1.897 | 1.793 |

The last two rows ran on the schematic's netlist with the capacitor added by hand, before it entered the schematic as C9.
