# Output stage

Each half-bridge stacks Psw and Pcasc (40 mm, L 0.5 um) from VDDH to the output and Ncasc and Nsw (16 mm, L 0.6 um) from the output to VSSH, all as 10 um fingers. Pcasc sits in its own n-well on its source Y, and Ncasc in an isolated p-well on its source X. The cascode gates VCN and VCP are no longer static levels. Each follows the output and the two switch requests through a capacitive divider, and a class-AB follower pair drives it. Voltages are for VDDH 4.8 V unless a line says otherwise.

## Why the gates must follow the output

With 0.37 A in the coil the output spends every dead time a junction drop beyond one rail, and on a hard-switched edge it stays there while the other stack takes over the current. On the falling edge with current into the output the N stack holds VDDH + V_F while its current ramps from zero to 0.37 A, and during the ramp X = VCN - Vgs(Ncasc, I). Keeping both N devices within 3.3 V asks for X between V_out - 3.3 V and 3.3 V, so

    V_out - 3.3 V + Vgs(I) <= VCN <= 3.3 V + Vgs(I)

for every current of the ramp. With V_out near 5.7 V and Vgs of 0.75 to 1.3 V, VCN must sit near 3.8 to 4.0 V during that edge. With its body on VSSH, Ncasc would need a gate above 3.3 V against its bulk, so Ncasc stays in its isolated p-well. When the output sits at -0.93 V instead, VCN must be at most 2.37 V for gate-drain, and in the on state it wants about 2.5 V of drive. The rising edge with current out of the output mirrors this for VCP (design review C1).

## Gate functions

The target for each gate is a fixed linear function of the output and of the two switch states:

    VCN = VSSH + 1.6 V + 0.25 (OUT - VSSH) + 0.5 V [P off] + 0.5 V [N on]
    VCP = VDDH - 1.6 V - 0.25 (VDDH - OUT) - 0.5 V [N off] - 0.5 V [P on]

| State (VDDH 4.8 V) | OUT | VCN | VCP | What the level is for |
|---|---|---|---|---|
| P on | 4.9 V | 2.83 V | 2.23 V | Ncasc off with X below the X clamp, Pcasc drive 2.6 V |
| dead time, current into OUT | 5.74 V | 3.54 V | 2.94 V | X at least OUT - 3.3 V, Pcasc gate-drain 2.8 V |
| N turning on, current into OUT | 5.74 V | 4.04 V | 3.44 V | Ncasc carries 0.37 A with X near 2.7 V |
| N on | 0.1 V | 2.63 V | 2.03 V | Ncasc drive, gate-source below 3.3 V |
| dead time, current out of OUT | -0.93 V | 1.87 V | 1.27 V | Ncasc gate-drain below 3.3 V |
| P turning on, current out of OUT | -0.93 V | 1.87 V | 0.77 V | Pcasc carries 0.37 A with Y near 2.1 V |

With these functions as ideal sources behind 10 ohm, the stack alone stays at or below 3.15 V at ss, tt and ff with 0.37 A either way (stack-drive runs in the note on output-stage attempts; the second plan review reproduced 3.12 V). Above about 15 ohm of source resistance it fails, so the drivers must be stiff.

## Gate drivers

A passive divider cannot make these functions, because its weights add to one and the constant would need a reference above VDDH (second plan review, D1). The drivers therefore split the function into a fast part and a slow part. Each follower gate is a node with 7 pF of cap_cmim from OUT, 7.6 pF from each of two request copies and 10 pF to its rail, besides the follower's own gate, returned through 20 k to a reference. During an edge the node moves by about a fifth of the output step and about 0.5 V for each request, and between edges it settles back to the reference within about 1 us. So the steady state of every gate is its reference, and the edges ride on it. The follower gates may go above VDDH during an edge, because nothing but capacitors and the follower gate sits on them.

| Part | VCN | VCP |
|---|---|---|
| reference | VDDA + 0.1 V | VFL - 0.2 V |
| pull-up | NMOS 4 mm in an isolated p-well, from VDDH less one PMOS drop | NMOS 4 mm, isolated, from VDDH less two PMOS drops |
| pull-down | PMOS 8 mm, own n-well, to VSSH plus one NMOS drop | the same |
| request copies | N request and the inverse of the P request, VDDA logic buffered to drive 30 pF in about 2 ns | the same |

The requests lead the gates by the predriver and level-shifter delay (10 to 35 ns), so each cascode gate has moved before its stack starts to carry the coil current. The P-gate sense, which lets the N request through, trips only once Psw is down to about 12 mA (a copy of Psw at 1/2500), so the N turn-on no longer starts while Psw is still on its plateau. Replicas at 1/20 of the follower widths, biased at 2.5 uA from the half-bridge's own 10 uA bias input, set the follower gate references one gate-source drop above and below the reference, which puts about 50 uA through each follower pair. The reference nodes are decoupled with 30 pF to VDDA and to VFL, and the VCP networks return their rail legs to VFL, so that at enable they follow VFL down instead of being pulled down by the replica currents. This is not yet enough: the VCP side still comes out of power-down near VDDH and takes tens of microseconds to settle (third review, E4).

The follower supplies are the reason for the extra drops. VCN swings from about 1.4 to 4.0 V and VCP from 0.8 to 3.4 V, so a pull-up drain on VDDH or a pull-down drain on VSSH would hold more than 3.3 V. The pull-up supplies come through a PMOS switch whose gate is VFL, so they open in power-down. The pull-down return closes with run, once VFL and the VCP references have come down from VDDH, and opens about 1 us after run falls. While it is open, vlm is parked between a threshold below VDDA and a threshold above vcp_off, so the VCP pull-down never holds a return near ground against a gate near VDDH.

## Output slope and hold-off

A 40 pF cap_cmim from OUT to each switch gate sets every edge near 1 V/ns through the last predriver stage. On the stack bench the mid node X followed OUT up to 4.0 V on a 2 V/ns edge with ideal gate functions, and stayed below 3.0 V at 0.9 V/ns. The same capacitor kicks the gate of the switch that is off, so each switch has a hold-off path of about 3 ohm to its rail (two 2 mm NMOS for Nsw, two 6 mm PMOS for Psw). It closes once the switch is commanded off and its gate has left the plateau, so it does not cut the slope of its own edge.

## Mid nodes

A PMOS source follower (2 mm) holds X at or below about 2.6 to 3.0 V. Its gate is the rail's vcn_on, near 0.75 VDDA, low enough for the follower to stay within 3.3 V while X follows the output 1 V below ground, and its n-well is on VDDA so that it does not forward-bias to the substrate there. An NMOS source follower (2 mm, isolated p-well on Y) holds Y at or above VDDH - 2.6 to 3.0 V, with its gate on the rail's vcp_on at VDDH - 2.0 V. When Y follows the output above VDDH in a dead time, that p-well forward-biases into its isolation on VDDH, in parallel with Psw's own drain junction. Both clamps draw from the switched follower supplies, so they open in power-down.

## Power-down

The follower supplies and the clamps open, and each cascode gate is held at the divider's off level (VDDH/2 + 0.5 V for VCN, VDDH/2 - 0.5 V for VCP) through 4 Meg of rppd. The divider carries no edge charge any more, so its bulk decoupling can go. VFL is pulled to VDDH. The P-sense return is gated by run with the same hold, and ps1 is parked at VDDH by an NMOS gated by VFL. The level shifter's pull-downs are enabled by run and stay enabled for about 1 us after it falls: enabled by bon, they would pull ls4 to ground at enable while VFL still sits at VDDH. While they are off, ls1 and ls2 are held at VDDA, so the NMOS cascodes keep ls3, ls4 and ps2 within a threshold of VDDA (finding F2).

## High side at low battery

VFL keeps its floor near 0.8 V. The PMOS cascodes of the level shifter can pull a latch node only to about VFL + 0.9 V at ss and -40 C, the middle of the 1.8 V that the floor leaves at VDDH 2.7 V. So the cascodes are six times wider, the latch PMOS are stronger than its NMOS, which only finish the swing, and the first P-predriver stage trips above VFL + 0.9 V (finding F9). No battery comparator or VFL switch is added.

At VDDH 4.8 V the other end of the level shifter is the problem. At the start of every command its NMOS cascodes hold VDDH - VDDA plus their own gate-source drop at the pull-down current, because the heavy latch nodes have not moved yet. So the cascodes sit in isolated p-wells on their sources, where they lose the body effect, at twice the width (48 um), and the pull-downs are cut to 2 um, which still flips the latch at 2.7 V, ss and -40 C.

## Where it stands

On the half-bridge bench with real neighbours at VDDH 4.8 V (halfbridge_stress, stand-in, schematic) the largest device voltage through enable, switching 0.36 A and disable is 3.22 V at typical and 3.25 V at fast. At slow it is 3.58 V, on Psw at the first P turn-off after run, where VCP falls to 0.86 V and the Y clamp is weak because vcp_on is only 2.52 V, and Pcasc takes 3.47 V at enable. The stage switches at VDDH 2.7 V at the slow corner with 0.2 A in the coil. The open faults of its review stand in the pending list.

## Benches

The half-bridge bench drives both half-bridges from the real bias, divider and rail through enable, full-scale switching with about 0.36 A each way and disable, and the halfbridge_stress bench prints the largest device voltage of that run and the device that sets it. The one-half-bridge runs in the note on output-stage attempts use ideal neighbours and a fixed coil current, and serve for sizing only.
