# Attempts at the stress row

The stress row asks that no device of the half-bridge holds more than 3.3 V at VDDH 4.8 V, at every corner, through full-scale switching, dead-time diode conduction and the enable ramp. These are the attempts so far, each with its best figure and the run that gave it. Every figure here is from the schematic; nothing is extracted yet.

| # | Output stage | Best figure | Run |
|---|---|---|---|
| 1 | Cascode gates ride the output through 2 pF and are restored between edges by switches from the divider and the rail (first landing) | 5.06 V at typical, 5.29 V at slow, 5.27 V at fast (Psw and the P-sense switch) | stress deck of the channel on the stand-in (channel run table) |
| 2 | Passive clamp band on each cascode gate, then diode chains from the output to the gate | failed its plan review (C1 to C7); 4.2 to 6.4 V on a stack-alone bench with the chains built | stack bench with ideal switch drives, ss and ff, 0.37 A either way |
| 3 | Cascode gates driven as linear functions of the output and the switch requests, slope capacitors, mid-node clamps (the output stage plan) | 3.15 V with ideal gate functions; 3.2 to 3.3 V for the stage with the real drivers on one half-bridge with ideal neighbours; with real neighbours 3.41 V typical, 3.58 V slow, 3.27 V fast while switching (level-shifter cascodes, and Psw on the first edge at slow) and 3.6 to 4.15 V at enable | stack_drive and one-half-bridge runs below; halfbridge_stress on the stand-in, every corner |

## What attempt 2 showed

A single clamp band cannot serve both current directions (C1). Chains of diode-connected PMOS from the output to the gate do bound the gate against the output, but their drop spreads from about 1.2 V at ff and 85 C to 2.7 V at ss and -40 C, in the wrong direction for Ncasc, whose gate-source drop at 0.37 A grows towards the slow corner. The chains also fought the absolute clamps, and the soft rising edge bootstrapped VCN through Ncasc's own gate capacitance to 6.7 V.

## What attempt 3 showed

With the gate functions as ideal sources behind 1 to 10 ohm, the four stack devices stayed at or below 3.15 V at ss, ff and tt (-40, 85 and 27 C) with 0.37 A either way, the output spanning -0.93 to 5.74 V. The functions need a source of 15 ohm or less: 30 ohm gave 3.4 V and 100 ohm 4.1 V. Without the slope capacitors the mid node X followed the output on 2 V/ns edges and Nsw reached 3.8 to 4.1 V.

The real drivers, on one half-bridge with ideal VFL, cascode-level and bias inputs and a fixed coil current, gave 3.3 to 3.5 V. What sets the figure moves with each change: Ncasc on the hard falling edge at ss, Pcasc on the rising edge with current out of the output, the X clamp's gate-source when the output undershoots to -1.3 V at ss, and the predriver of Nsw. The undershoot comes from the break-before-make logic: the P-gate sense trips while Psw is still on its plateau, so the N turn-on starts while the output is still falling, and the slope capacitor holds the Nsw gate 0.7 V below ground until the output has passed the rail. An adaptive dead time that waits for the output, or for a timeout on a hard edge, is the next change to try.

The stack_drive bench keeps the ideal-function runs (3.36 V slow, 3.17 V fast, 3.23 V typical on its committed 10 um fingers, switching phase). The one-half-bridge runs were working runs in build/work and are not kept; their figures above were read from them.

With real neighbours (halfbridge_stress, stand-in, the committed cell) the stack and its drivers stay near 3.3 V while switching. What is left: the level-shifter NMOS cascodes at 3.4 to 3.57 V on every P command, Psw at 3.58 V on the first edges after run at the slow corner, and the VCP pull-down at 3.6 to 4.15 V at enable, when the VCP chain comes out of power-down near VDDH (third review, E2 and E4).

## Mending attempt 3 at the level shifter and the mode changes

The level-shifter cascode held VDDH - VDDA plus its own gate-source drop at the start of every command, before ls3 and ls4 moved. Its gate cannot go higher: vcn_off sits at 3.04 to 3.17 V, and with the cascodes on it their gate-drain and gate-bulk voltages came out at 3.2 to 3.3 V. A starved inverter that slowed the pull-downs coupled its input edge into the slow node (3.5 V on xls_n1) and delayed the P edge against its kick, which raised Pcasc's gate-drain to 3.5 V at slow. What worked was to take the body effect away (isolated p-wells on the cascode sources), double their width and cut the pull-downs to a third.

At enable the first fix tried cut the follower supplies until run. The supply capacitors then started nearly empty, so the supply switch took 3.3 to 3.6 V as it closed, and the return closed first, so the followers drained the supplies and VCN and VCP fell to 0.5 to 1 V on the first edge (Ncasc and Psw 3.6 to 3.8 V at slow). A 200 k sink on vlm switched by bon held 3.24 to 3.48 V after disable, when vlm drifts up with the outputs. The committed fix leaves the supplies alone, closes the follower return with run instead of bon and parks vlm between VDDA and vcp_off while the return is open.

After these changes the half-bridge bench with real neighbours (halfbridge_stress, stand-in, the version before the vlm park) gave 3.19 V at typical and 3.27 V at fast while switching and at most 3.24 V at enable. At slow two first-edge effects remain from before: Psw at 3.58 V on the first P turn-off with current out of the output (VCP falls to 0.86 V and Y to 1.6 V, and the Y clamp is weak because vcp_on is only 2.52 V at slow), and Ncasc at 3.42 V at run, where the latch has come up with P on and the first command is a hard edge with no coil current.
