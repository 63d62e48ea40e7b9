# Rail: how VFL and the on-state levels are made

VFL is held by a wide PMOS source follower (Mf) whose drain returns to vssh through a PMOS cascode (Mpc1) and a shared NMOS switch (Mq). Its gate comes from a replica PMOS fed from node a, which sits 2.65 V under VDDH because the replica current (half of ib) runs through a 560 k rppd from VDDH. The load on VFL is the gate charge of Psw, which always flows into VFL, so a follower that sinks current is the right kind. A 2 nF cap_cmim from VFL to VDDH takes each edge, and VFL follows a battery step at once. A 133 k pull-up from VDDH sets the idle current (20 uA).

Below VDDH of about 3.5 V, an NMOS follower from VDDA (Mfl) holds the follower gate up, so VFL stays near 0.8 V. At VDDH 2.7 V the follower and its cascode run out of headroom, and VFL ends up 20 to 60 mV above 0.8 V.

vcp_on is built the same way from node b (474 k) with its own follower, and shares the return. vcn_on is a PMOS follower from a VDDA string set near 0.83 VDDA, pulled up by 45 k and decoupled to vssh.

## Power-down

While bon is low every sink is off, so a, b, VFL, vcp_on and both follower gates are pulled to VDDH through their resistors, and no current flows. To keep every device within 3.3 V at VDDH 4.8 V:

- the follower drains, the return node and the sink copy drains are parked at VDDA by small PMOS switches,
- each cascode gate is tied to its follower source through 520 k, and it sits 2.6 V under it when current flows, so during the enable ramp the cascode keeps the follower drain within about 2.4 V of VFL,
- three PMOS drops from VFL to the follower gate limit the gate drive while VFL comes down from VDDH,
- the return switch closes about 1 us after bon, once the cascode gates have left VDDH.

Note that the parking and the floor clamp rely on VDDA being present. With VDDH up and VDDA at 0 V, the follower drains are not held and the 3.3 V limit is not guaranteed.

## Results

Rail bench, schematic. Levels come from the static copies at each battery voltage. The load, settling, current and stress figures come from the sequenced copy at the corner battery voltage, and the stress row also from a run at VDDH 4.8 V (typical and slow).

| Figure | Slow | Typical | Fast |
|---|---|---|---|
| VFL at 2.7 / 3.6 / 4.8 V (V) | 0.86 / 0.99 / 1.95 | 0.83 / 1.10 / 2.16 | 0.82 / 1.27 / 2.38 |
| vcn_on (V) | 2.13 | 2.21 | 2.28 |
| vcp_on at 2.7 / 3.6 / 4.8 V (V) | 0.89 / 1.27 / 2.34 | 0.83 / 1.43 / 2.54 | 0.83 / 1.59 / 2.72 |
| VFL excursion under load (mV) | 164 | 233 | 260 |
| vcn_on / vcp_on excursion (mV) | 58 / 57 | 64 / 61 | 71 / 69 |
| VFL within 50 mV after enable (us) | 9.5 | 13.1 | 13.5 |
| VDDH / VDDA current, enabled (uA) | 30 / 13 | 42 / 15 | 45 / 18 |
| VDDH current in power-down (nA) | 0.2 | 0.3 | 2.4 |
| Largest device voltage at VDDH 4.8 V (V) | 3.29 | 3.10 | 3.04 |

The VDDA current excludes the 10 uA that ib brings in. VFL follows VDDH - 2.65 V only as well as rppd holds its value, so it is 0.2 V high at the fast corner and 0.2 V low at the slow one. The largest device voltage at the slow corner is a sink cascode at the instant of enable, with almost no margin left.
