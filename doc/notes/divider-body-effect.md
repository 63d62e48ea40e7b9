# Divider: NMOS threshold drop lifts vcn_off out of its window

**Symptom.** The first cut of the divider had an NMOS diode above mid supply and a PMOS diode below it. On the divider bench at the typical corner, vcn_off was 3.18 V at a 4.4 V battery and extrapolated to about 3.4 V at 4.8 V, while vcp_off sat 0.9 V under mid supply instead of about 0.6 V. Both levels were outside the off-state windows of the output stage (vcn_off 2.57 to 3.3 V, vcp_off 1.5 to 2.33 V at VDDH 4.8 V).

**Cause.** The NMOS bulk must sit on vssh, so its source at VDDH/2 carries 2.4 V of back bias. Its drop at 1.5 uA grew to about 1.1 V, the pair drop to 1.85 V, and the 1.1 V gate-bulk margin of the Ncasc gate disappeared.

**Fix.** Both drops are now diode-connected PMOS (W/L = 40/2) in their own wells. The string is symmetric, so mid sits at VDDH/2 and each level is one PMOS drop (about 0.6 V) from it. At 4.8 V the bench gives vcn_off = 3.19 / 3.07 / 2.95 V and vcp_off = 1.61 / 1.73 / 1.85 V at slow / typical / fast, inside both windows. Note that the half-bridge can no longer assume that vcn_off minus an NMOS threshold with body effect lands on VDDH/2.
