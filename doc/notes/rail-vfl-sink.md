# VFL needed 2 nF until it had a sink

VFL takes the Psw gate charge of both half-bridges at every P turn-on, roughly 130 to 250 pC within about 10 ns. The first rail held it with a 200 um PMOS follower and 2 nF of cap_cmim (1.33 mm2, half of the channel's MIM). Cutting the capacitor alone to 300 pF gave a 608 mV bump at typical (rail bench). A follower ten times wider gave 604 mV, because it idles in subthreshold and its gate rides up with VFL through its own gate capacitance (0.43 V of a 0.6 V step), and the wide cascode took 3.46 V at enable. An AC-coupled sink with a fixed bias brought it to 487 mV but left VFL drifting 0.2 V up under load.

The rail now has a 4 mm NMOS sink under a cascode on VDDA. Its gate follows each VFL edge through 50 pF, and a sense follower at replica density integrates onto the same gate between edges, so VFL's average stays on target whatever charge the half-bridges return. The sink is held off in power-down and for about 7 us after enable, while VFL is still high. With 300 pF the bump is 372, 279 and 431 mV at typical, slow and fast (rail bench on the kit's build, before 233, 164 and 260 mV with 2 nF), and the channel's MIM falls from 2.64 to 1.52 mm2. The first nanoseconds of each edge are still carried by capacitance alone, so the bigger bump slows the output's rise at VDDH 2.7 V from 9.9 to 15.9 ns (halfbridge bench, slow, stand-in). Two first tries failed on their own devices: a sense switch gated by bon put 4.7 V on the sense cascode at enable (it now closes with the follower return), and a floating sink drain rose to 2.95 V under VDDH in power-down (it is now parked at VDDA).
