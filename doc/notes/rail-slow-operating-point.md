# Rail bench: operating point fails at the slow corner

**Symptom.** At the slow corner the rail bench reported vcn_on 735 mV away from its level under load. The log showed that gmin and source stepping had both failed, and the transient started from a pseudo-transient solution with vcn_on at 0.37 V, from which the 1 nF capacitor recovered only through the 45 k pull-up.

**Cause.** At -40 C the power-down nodes of the rail (follower drains, parked returns) are held only by leakage, and the enabled copies have high-impedance reference nodes. ngspice found no operating point for the deck as a whole, although a single enabled copy converged.

**Fix.** The bench sets rshunt = 1e12. The operating point now converges at the slow corner, with vcn_on at VDDA in power-down as intended. The shunts add less than 1 nA to the power-down current.
