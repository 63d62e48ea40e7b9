# Cascode levels pulled apart in power-down

In the first channel run at typical the divider's taps settled at 1.66 V (vcn_off) and 2.69 V (vcp_off) in power-down at VDDH 3.6 V, against 2.44 and 1.16 V on the divider's own bench.

In power-down VFL sits at VDDH, so the high side of each half-bridge has no supply and both P-side restore switches (isolated NMOS with gates from that domain) are on. They tie the rail's vcp_on to the divider's vcp_off, and the rail's 220 k pull-up from VDDH on vcp_on then fought the 1.3 uA divider. That also adds battery current in power-down.

The rail's 220 k pull-up now sits behind a PMOS gated by VFL, which is open in power-down. The power-down current and the divider levels must still be confirmed in a channel run.
