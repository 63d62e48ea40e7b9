# Output stage with clamped cascode gates

This is the plan for the second half-bridge, which replaces the ride-and-restore cascode gates of the first one. It is written before the circuit so that it can be reviewed first. Its first review (C1 to C7 in the design review) found that a passive clamp band cannot hold the cascodes through a hard-switched edge, so the plan below is being revised before anything is built. Voltages are for VDDH 4.8 V unless a line says otherwise.

## Stack and its windows

The stack is unchanged: Psw and Pcasc (40 mm, L 0.5 um) from VDDH to the output, Ncasc and Nsw (16 mm, L 0.6 um) from the output to VSSH. Pcasc sits in its own n-well on Y, and Ncasc has its bulk on VSSH. The vf bench gives a junction drop of 1.11 V (N) and 1.14 V (P) at 0.37 A, slow, -40 C, so with 0.1 V of bounce the output spans -1.25 to 6.05 V during dead time.

When the output sits a diode beyond a rail, the cascode of the conducting side is on and its mid node follows the output. So each cascode gate must meet two bounds that no single level meets at 4.8 V:

| Gate | Output low (-1.25 V) | Output high (6.05 V) |
|---|---|---|
| VCN | at most 2.05 V (Ncasc on, gate to source and gate to drain within 3.3 V) | at least 2.75 V (Ncasc off, gate to drain within 3.3 V) |
| VCP | at most 2.05 V (Pcasc off, gate to drain within 3.3 V) | at least 2.75 V (Pcasc on, source to gate within 3.3 V) |

Both gates therefore sit in the band 2.0 to 2.8 V at 4.8 V: at its top edge after a rising output edge and at its bottom edge after a falling one. The mid nodes need their own bounds, X at most 3.0 V and Y at least VDDH - 3.0 V, because neither is held by its cascode while its stack is off.

## Cascode gate clamps

Each cascode gate has a two-sided active clamp, a pull-up that turns on below the band's bottom edge and a pull-down that turns on above its top edge. Between the edges neither conducts. We let the cascode's own gate-drain capacitance and a coupling capacitor from the output (5 pF) carry the gate across the band on every edge, and the clamp catches it at the far edge. A rising output edge leaves both gates at the top edge and a falling one leaves both at the bottom edge, which is what the table asks for.

| Level | Set from | At VDDH 4.8 V | At VDDH 3.6 V | At VDDH 2.7 V |
|---|---|---|---|---|
| bottom edge (pull-up threshold, both gates) | 0.76 VDDA from the bias | 2.0 V | 2.0 V | 2.0 V |
| top edge of VCN (pull-down threshold) | max(bottom, VDDH - 2.0 V) from the divider | 2.8 V | 2.0 V | 2.0 V |
| top edge of VCP (pull-down threshold) | VDDH - 2.0 V from the divider | 2.8 V | 1.6 V | 0.7 V |
| bottom edge of VCP | min(bottom, VDDH - 2.0 V) | 2.0 V | 1.6 V | 0.7 V |

Below about 4.0 V the band closes and each gate is held at one level, VCN at 2.0 V and VCP at VDDH - 2.0 V, which gives both cascodes 2.0 V of drive. The two thresholds of one clamp are never closer than 0.1 V, so its pull-up and pull-down cannot conduct together under mismatch.

Each side of a clamp is a source follower whose gate sits one threshold beyond the edge, from a replica biased at 20 uA: an NMOS follower from VDDH for the pull-up (bulk on VSSH, gate at most 2.8 V) and a PMOS follower to VSSH for the pull-down (n-well on VDDH). The followers are sized to sink or source the edge current with less than 0.1 V beyond the edge. With the output slope limited to 1 V/ns, the edge current is about 30 mA into VCP (Pcasc gate about 110 pF, half of it to the drain while on) and 15 mA into VCN. A cap_cmim of 30 pF on each gate, split between VDDH and VSSH, supplies the first nanoseconds while the follower turns on. The restore switches and the 40 pF decoupling of the first stage go.

The mid nodes get clamps of the same kind on one side only: a PMOS follower that keeps X at or below 3.0 V and an NMOS follower that keeps Y at or above VDDH - 3.0 V, both drawing no current while the node is inside its bound. The output-to-X and output-to-Y capacitors (4 pF) push each node against its clamp as its stack turns off, so the clamp, not the leakage, sets it.

## Output slope

Capacitors from X to the Nsw gate and from Y to the Psw gate (the cross capacitors of the reference paper's section on break-before-make slope control) set the output edges to 5 to 10 ns. The predriver's last stage then defines the slope, and the clamps and the package see a bounded dV/dt. The bond-wire bounce budget of 0.1 V rests on this slope.

## High-side supply at low battery

The floating rail VFL = VDDH - 2.65 V has a floor of 0.8 V today, which leaves 1.8 V for the high-side logic at 2.7 V. Below VDDH 3.3 V no device can see more than 3.3 V, so a low-battery switch (NMOS from VFL to VSSH, turned on by a comparator of VDDH against 3.3 V with 100 mV of hysteresis, from the divider and the bias) pulls VFL to VSSH there. The high side then runs from the whole battery, at least 2.7 V.

## Power-down

In power-down VFL is pulled to VDDH, so every high-side node must be parked at VDDH too. Both level-shifter pull-downs and the P-sense branch are gated by bon, and their nodes are pulled to VDDH by PMOS switches while bon is low. The clamp replicas stop with the bias, and the gates are then held by the divider's own taps through 1 Meg, VCN at VDDH/2 + 0.5 V and VCP at VDDH/2 - 0.5 V, as in the first stage.

## High-side devices

The high-side latch and predriver keep their NMOS in an isolated p-well on VFL if the one-device test shows that Magic draws, extracts and matches one. Otherwise they move to the cascoded PMOS driver of the reference paper's section on the driver and level shifter for the switch transistors, which has no NMOS in a floating well.

## Benches

The half-bridge bench drives both half-bridges, fed by the real divider, rail and bias, at VDDH 4.8 V and every corner, with the coil at its full-scale current of 0.37 A, and prints the largest device voltage and the device that sets it. A second run at VDDH 2.7 V, slow, -40 C must switch. The divider bench is loaded by both half-bridges switching and holds its taps within 50 mV.

## Hard-switched edges

The review showed that the windows above hold only while a stack carries no current. With 0.37 A flowing into the output, the falling edge is hard-switched: the P diodes hold the output at 6.05 V until the N stack carries the whole coil current, so the N stack holds 6.05 V while its current ramps from zero to 0.37 A. During that ramp both devices carry the same current, and the mid node sits at X = VCN - Vgs(Ncasc, I). Keeping both devices within 3.3 V asks for X between 2.75 and 3.3 V, so

    2.75 V + Vgs(I) <= VCN <= 3.3 V + Vgs(I)

for every current of the ramp. Vgs of Ncasc (16 mm, body on X) runs from about 0.75 V near zero current to about 1.13 V at 0.37 A (1.3 V at slow, -40 C), which leaves VCN a window of 3.9 to 4.0 V at the slow corner. With the body on VSSH there is no window at all, because VCN may not exceed 3.3 V. The rising edge with 0.37 A out of the output mirrors this for VCP, with a window near 0.3 to 0.8 V.

So the revised plan has to make the cascode gate follow the current through the commutation, widen the window (a wider Ncasc flattens Vgs(I), less bounce or a smaller junction drop narrows the output span), or both, and it must still return the gate below 3.3 V plus the output as the output falls. Until a plan meets these cases at every corner, the stress row stays unmet.
