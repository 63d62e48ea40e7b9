# Rail: VFL stuck near 0.8 V at every battery voltage

**Symptom.** The first rail netlist gave VFL = 0.77, 0.80 and 0.86 V at VDDH 2.7, 3.6 and 4.8 V on the rail bench (typical), instead of following VDDH - 2.65 V.

**Cause.** The reference node a had its own 5 uA sink, and the replica PMOS from a to the follower gate drew another 5 uA through the same 530 k resistor. The drop was about 5 V, so a went to ground and the floor clamp alone set VFL. The vcp_on reference had the same fault.

**Fix.** The separate sinks on a and b were removed, so the replica current alone sets the drop (560 k at 4.8 uA for VFL, 474 k at 4.6 uA for vcp_on). VFL is now 0.82 / 1.10 / 2.16 V and vcp_on 0.83 / 1.43 / 2.55 V at 2.7 / 3.6 / 4.8 V (typical). VFL at 3.6 V sits about 0.15 V above VDDH - 2.65 V because the sink copies lose some current at low drain voltage and the floor clamp starts to conduct.
