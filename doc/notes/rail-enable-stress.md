# Rail: device voltages over 3.3 V at enable and disable

**Symptom.** The rail bench at the typical corner with VDDH 4.8 V reported 4.59 V on the VFL follower cascode and 3.6 V on the sink cascodes and the floor clamp. All maxima fell within 1 us after bon rose or fell.

**Cause.** Three races, all of the same kind.
1. The follower return switch closed with bon while the cascode gate (gc1) was still at VDDH, so the cascode saw the full battery from gate to drain. The floating follower drain (m1) also sat near VDDH in power-down.
2. At disable the sink copies stop and their drains (the sink cascode sources) stay near ground, while the follower gate is pulled back up to VDDH by the replica.
3. At enable the follower gate was pulled down by only two PMOS drops below VFL, and the floor clamp gate (vb) fell to 0.9 V at once.

**Fix.** The return switch closes through a 500 k / 2 pF delay (about 1 us) and a PMOS holds the return at VDDA until then. Both follower drains and all sink copy drains are parked at VDDA while bon is low. The gate clamp uses three PMOS drops, the sink cascodes are wide (40/1) so their sources stay near 1.8 V, and the reference nodes a and b and the floor gate vb each carry a small capacitor, so they move over a few microseconds. At VDDH 4.8 V the bench now reports 3.10 V (typical), 3.04 V (fast) and 3.29 V (slow) as the largest difference, each on a sink cascode at the moment of enable. The slow corner has almost no margin left.
