# Model

python/hagrect/model.py holds the equations, and python/hagrect/benches/characterize.py the block simulations that give their parameters at one corner. The sensitivity bench and the model_curve bench both build the model from the same Characterization class, so the model seen by CI and by `make sweeps` is one and the same.

## Equations

- Rail: V_n = n(alpha V_i - V_d) with n = 4 and alpha the mean of C_c/(C_c + C_p) at N1 and N3.
- Drop: V_d = V_th + u, where u is the overdrive at the peak of the pulse. The average current of a square-law diode over its conduction angle 2 phi, with cos(phi) = 1 - u/(alpha V_i), must equal the rail's current.
- Fit: V_th and beta from a straight line of V against sqrt(I) over a factor of three either side of the peak current. The window moves with the peak, and the model stops with an error if it has not settled after eight fits.
- Input: P_in = I(V_n + n V_d,mean), with V_d,mean the drop weighted by the pulse's current. This sets the input resistance at V_i, across the input capacitance from the small-signal run.
- Match: the source amplitude that gives V_i across that impedance through the series coil (with omega L/Q of loss) and the shunt capacitor, read from benches/rf_match.spice.

## Design failures

- The first cut took the input impedance from a large-signal run of the multiplier, driven at the model's V_i with the rail held at 1.35 V. At tt that gave -13.5 dBm against the transistors' -12.5 dBm. The input resistance rises steeply with the drive (70 Ohm of series resistance at 0.937 V and 201 Ohm at 1.0 V, in driven runs of the extracted multiplier at tt), so the 2% by which the model's V_i fell short moved the match's transformation by a full dB. The power balance above has no such lever, and put the model at -12.57 dBm. We removed the large-signal run.
- The first model_curve bench searched the rail up to 2.4 V, where the clamp takes 235 mA. The fit window then lay above the diode curve's 54 mA, and the bench stopped at every power. A rail whose consumption would take more than the available power now counts as out of reach without running the model, since it needs an efficiency above one.
- With the consumption swept from 0.6 V only, the model found no rail at -20 dBm. model_curve now sweeps it from 0.1 V.

## Omissions

The sensitivity bench prints the model with the peak drop replaced by the drop at the average current, and with alpha set to one. Their figures are in the design review (T5). The division moves the figure by only 0.11 dB, because C_p costs no power in the power balance and only raises the input resistance against the held match. A test in tests/test_model.py holds only the peak drop's omission to the optimistic side for that reason.
