# Design failures met on the monitor

## Tap switches leaked into the taps at ss_cold

The first tap switches had their bodies on VRAIL. At ss_cold the rail stack carries about 1.5 pA at a 1.3 V rail, and ngspice puts its gmin (1 pS) across every junction. Each switch junction to its n-well then injected about 0.5 pA into its tap, so TAP read 0.789 V at a 1.3 V rail instead of 0.650 V, and COMP stayed high from 1.2 V up. Silicon leaks far less than 1 pS at 0 C, but a tap that any junction to VRAIL or VSS can move is fragile at these currents. Each switch now has its body on its own tap, in the n-well of the stack unit whose source it shares, so its junctions see at most one unit's drop (about 60 mV). In a sweep deck of the monitor and the reference at ss_cold and 0.1 V/s, ENABLE rose with READY at 1.33 V before the change, and at 1.490 V after it, against 1.487 V from 24/11 RAW.

## The largest current caught nanosecond edges

The monitor_current row takes the largest current over the whole sweep, at every time point, so charge drawn in a fast edge counts. The first enable gate and PG_B gate had plain pull-downs and pull-ups. On sample 5 at tt the sweep printed 118.8 nA against about 43 nA between the thresholds: at V_off, ENABLE fell in about a nanosecond through a plain nfet, and the plain pfet that ENABLE drives in the PG_B gate charged PG_B from VRAIL in the same step (`signoff sim signoff/hagrect.toml monitor_sweep --corner tt --at burst=1 --samples 8`, run build/monitor/sweep_tt, sample 5). Every gate that switches in burst mode is now starved on both sides, from VBP above and from a VBN unit below, so no edge draws more than a unit from VRAIL. The static EN path, which does not switch, stays plain.

## READY high at low rails

A READY detector variant with three pfet drains on DETECT against two nfet drains held READY high from a 0.8 V rail at ss_cold. Below the trip both branches carry femtoamperes, and the gmin across each drain junction then sets DETECT, pulled toward VRAIL by the larger count. With gmin at 1e-16 the same detector tripped at 1.14 V (DC sweep of the detector alone at ss_cold). The hysteresis unit now sits on the pull-down side, so DETECT carries two nfet drains and one pfet drain, and it rests low when neither branch conducts.

## Taps lagged a moving rail at ss_cold

With a few pA in the stack at ss_cold, the n-well loads (20 fF a node, estimated) and the rail comparator's gate on TAP made the taps lag the rail by tens of milliseconds. With a 16 x 4 um pair, V_on rose by 82 mV on a rail rising at 3 V/s and V_off fell below 1.21 V on a rail falling at 10 V/s (a deck like monitor_rate_ss_cold with the earlier circuit). Three fixes were tried.

- MIM capacitors from taps 11 and 12 to VRAIL, solved for a steady ramp with uniform 20 fF wells, and one from TAP to VRAIL, held V_on and V_off within 15 mV at those rates. A rail stepped to 1.40 V in 100 us then read TAP at 0.83 V (tt) and 0.96 V (ss_cold), far above its 0.64 V, and turned ENABLE on below V_on. A steady-ramp solution does not set the capacitive division that a fast edge sees.
- A smaller pair (8 x 4 um) cut the load on TAP by half.
- One MIM capacitor from TAP to VRAIL (7.6 x 7.6 um, about 120 fF) returns the charge of the pair's gate, which moves between taps 11 and 12 with COMP.

We kept the last two. The n-well loads stay uncompensated, so a moving rail only makes both thresholds late, never early. The monitor note gives the thresholds at the application's rates.

## A fast rise into the hysteresis window turned ENABLE on

With the rail ramped to 1.35 V in 100 us at tt (monitor_standby_tt before the fix), the rail comparator came out of the low rails in its high state, where RAW sags and TAP reads above it, and kept it: between V_off and V_on both states hold. READY then armed ENABLE at 1.35 V. While READY is low, OUT_RAIL is now held high and COMP low, so the comparator leaves the low rails on tap 11 in its low state. A step to 1.36 V at ff_hot still turns ENABLE on once, because READY (1.17 V) rises while RAW is still settling after the reference's start-up, and the first stage has swung before RAW passes TAP. That burst starts above V_off and ends at V_off, so VOUT stays in band. It needs a rail that rises within about 100 us and then stops between V_off and V_on.
