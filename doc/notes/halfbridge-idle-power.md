# The driven-cascode stage doubled the idle power

With the first output stage the channel drew 6.12 mW at idle (580 kHz, 3.6 V, typical, stand-in). With the driven cascode gates, slope capacitors and hold-offs it draws 14.07 mW (idle, typical, fsel 1, stand-in, cells of 352d6a0), against the specification's 10 mW.

At idle the two outputs switch in phase and the coil carries no ripple, so every edge hard-switches the output node and the stack's mid nodes. We split the supply current of one half-bridge with zero-volt probes in a harness of its own (ideal rail and divider levels, 580 kHz, 3.6 V, typical, no coil current; build/work/idle, not kept). It draws 5.18 mW, 0.54 mW of it static:

| Path | Average current | Charge a cycle |
|---|---|---|
| P stack from VDDH (output, X and Y nodes) | 485 uA | 836 pC |
| follower supplies for VCN and VCP | 318 uA | 549 pC, about 170 pC of it static |
| P predriver, last stage, from VDDH | 184 uA | 317 pC |
| P predriver into VFL | 298 uA | 514 pC |
| Psw hold-off | 115 uA | 199 pC |
| VDDA (N predriver, request copies, logic) | 357 uA | 616 pC |

The slope capacitors alone are worth less than we hoped. At 20 pF with both last predriver stages halved, which keeps the edge near 0.8 V/ns, the half-bridge draws 4.34 mW; at 10 pF with the full predriver, 4.33 mW but with 1.5 ns edges. Halving the follower bias (replicas at 1/10) saves another 0.17 mW. Together that is about 1.0 mW for each half-bridge, so the channel would still sit near 12 mW. The rest is the charge of the stack itself and of the cascode gates that ride every edge (Pcasc's gate is about 100 pF), which the driven-cascode scheme needs. The idle row stays open (pending: idle_power) until a stage with less switched charge is found.
