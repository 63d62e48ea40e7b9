# Divider: current over 1.6 uA at the fast corner

**Symptom.** With 4.6 k squares in each string half, the divider bench gave 1.48 uA at 4.8 V typical but 1.73 uA at the fast corner (85 C), above the 1.6 uA that the power-down budget allows.

**Cause.** rppd is 10 % low at the bcs corner, and the two PMOS drops shrink when hot, so the string current rises by about 17 % from typical to fast.

**Fix.** Each half now has 5.1 k squares (5 segments of 510 um at 0.5 um). The bench gives 1.34 uA typical and 1.57 uA fast at 4.8 V. The typical figure is under the nominal 1.5 uA because a 1.5 uA typical cannot also meet 1.6 uA at the fast corner with this spread.
