# Failures met while adding the burst benches

## The wake bench read an empty soft-start filter

The reference now empties its soft-start capacitor while ENABLE is low, so VREF starts from zero at every turn-on. The wake bench holds EN low until the rail first reaches 1.40 V and then checked that VREF was running at EN's rise. In the CI run at commit a58013a it failed at every corner with VREF at 0.16 mV, although the reference's core was running. The bench now checks RAW, the core's diode voltage before the filter, at that moment. With that change the wake figures are 0.27 to 0.40 ms (`signoff sim signoff/hagrect.toml wake --corner tt,ss_cold,ff_hot --at pav_dbm=-8 --at iload=0,10e-6`).

## The planted monitor fault ran without end

With the rail comparator's tap switches reversed, the comparator's feedback turns negative. Between the rails at which tap 12 and tap 11 equal RAW it oscillates with a period of microseconds, and the sweep deck, which takes 16 s of simulated time to cross that band, did not end within 10 minutes. signoff counts a crash or a time-out as no catch. The deck now holds two bench latches that stop the run where ENABLE falls while the rail still rises, and a count limit of 20000 time points, twice the usual sweep. The faulty comparator then ends its run within 30 s and reads a hysteresis of at most 0.4 mV.

We also tried the sweep as two DC sweeps, up and down, each point solved from the one before. It kept the comparators' states, but most points needed gmin stepping and one run took over 10 minutes, so we kept the transient sweep.

## The power-good ramp was too fast for its comparator

The power-good comparator runs on about 20 nA. On a ramp of 36 mV per ms it rose about 1% of VOUT late, which moved the share from about 97.4% to about 98.4%. The bench now ramps at about 1.2 mV per ms. The note on the power-good threshold gives the figures.
