# Channel operating point needs a shunt on every node

**Symptom.** The DC operating point of every channel deck failed at typical. Dynamic gmin stepping stalled near 2.8e-10 S, true gmin stepping reported singular matrices on resistor-string nodes of the network, and source stepping stopped below 0.1 % of the supplies. With ngdebug set, the very first Newton iteration already returned NaN. ngspice then fell back to its transient operating point, which left the slow nodes far from their DC levels: the divider taps were swapped (vcn_off 1.65 V, vcp_off 2.68 V at VDDH 3.6 V) and vcn_on sat at 0.48 V behind its 1 nF capacitor.

**Cause.** The kit's MOS models are compiled Verilog-A (PSP 103 through OSDI), and ngspice does not put its gmin across their junctions as it does for built-in models. A node held only by off transistors or gates then has next to no conductance, and the channel has many of them in power-down (stacked logic, parked switches, the collapsed high side of both half-bridges). The bias block alone shows the effect: its operating point meets NaN with gmin = 1e-9 and with KLU, and converges cleanly with rshunt = 1e9.

**Fix.** The shared pin file of the channel decks sets rshunt = 1e11, in the same way as the rail bench. At VDDH 3.6 V the operating point now converges by dynamic gmin stepping, and at 4.8 V (power-down deck) by source stepping, so the transient starts from a true DC state. A shunt of 1e12 was enough at 3.6 V but not at 4.8 V. The shunts carry about 50 nA in total. The power-down deck at typical and 4.8 V now gives 2.40 uA from the battery, against 3.83 uA when it started from the transient operating point with the capacitors still charging.

Note that the DC state in power-down still shows the divider pulled up by the rail (vcn_off 3.08 V and vcp_off 1.94 V against 2.44 and 1.16 V on the divider's own bench). About 0.45 uA reaches vcp_off from the rail's vcp_on through the 2 Meg resistor to gp and the P-side restore switches, which are on in power-down.

**Again, with the driven-cascode stage and the rail's sink.** With rshunt = 1e11 the channel's power-down operating point became marginal: the stress deck at slow and 4.8 V failed it on the stand-in, and the gain deck at typical found it in a plain .op only through the transient fallback and not at all at the start of its transient (CI of f6f0a4e, where the stand-in gain run stopped at its first point). With rshunt = 1e10 both converge by dynamic gmin stepping, so the shared pin file now uses 1e10. The shunts then carry some tenths of a uA more, which the power-down figure carries on the safe side.
