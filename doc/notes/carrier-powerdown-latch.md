# Carrier: set-reset latch in power-down

In power-down both threshold comparators were parked with kb and hb high, the hold state of the NAND latch, so a source-stepped DC point could follow the symmetric solution up from 0 V and leave q and qb at 1.18 V, with the latch and the gate driver drawing crowbar current from VDDA. The pull-down that parked k2 without ib (XK9, gated by rdyn) is now a pull-up gated by rdy, so kb is held low and the latch is set while ib is off. A NAND latch with one input asserted has exactly one DC solution, and q high is also the state that the lower comparator asks for when ib comes up with tri at 0 V.

## Power-down current

We checked this with a scratch deck of the carrier alone: VDDA held, fsel at 0 V, and ib fed from a 0 A source behind 10 Meg. The DC point is forced through source stepping (`noopiter gminsteps=0 srcsteps=1`) with `rshunt=1e11`, as in the channel decks, and the current is the VDDA average over 20 to 40 us of the transient that follows.

| Corner | q, qb before | VDDA before | q, qb after | VDDA after |
|---|---|---|---|---|
| fast, 2.78 V, 85 C | 1.176 V, 1.176 V | 224.9 uA | 2.78 V, 0 V | 0.011 uA |
| typical, 2.65 V, 27 C | 0 V, 2.65 V | 0.010 uA | 2.65 V, 0 V | 0.010 uA |

At typical the old latch happened to resolve during source stepping, which shows that the state was left to the solver. Without `rshunt` both corners draw about 1 nA after the change, so most of the 10 nA left is the shunts themselves. The channel showed the fault as 234 uA from VDDA on the powerdown bench at the fast corner, and that run still has to be repeated with the new carrier.

## Start-up

The same deck with ib stepped to 10 uA after 20 us of power-down starts from the defined state and reaches a full-amplitude cycle 10.24 us after the step (fast, fsel 0), against 10.25 us from the metastable state. The carrier bench gives the figures below with the change, within 0.01 us and 0.02 kHz of those it gave before.

| Corner | fsel | startup_us | freq_khz | vmin (V) | vmax (V) |
|---|---|---|---|---|---|
| typical | 0 | 12.47 | 152.47 | 1.244 | 2.257 |
| typical | 1 | 3.49 | 567.23 | 1.232 | 2.269 |
| slow | 0 | 15.02 | 126.55 | 1.184 | 2.145 |
| slow | 1 | 4.18 | 472.78 | 1.173 | 2.155 |
| fast | 0 | 10.25 | 185.92 | 1.305 | 2.370 |
| fast | 1 | 2.90 | 688.57 | 1.291 | 2.383 |
