# Stack resistance at the planned widths

The stack bench at the slow corner, 85 C and VDDH 3.6 V gave 0.98 ohm for the N stack (Nsw and Ncasc at 8 mm) and 1.24 ohm for the P stack (Psw 16 mm, Pcasc 18 to 20 mm), against the 0.6 ohm the efficiency budget assumed.

The kit's hv devices are weaker than the plan took them to be. At Vds = 50 mV the NMOS (L = 0.6 um) is about 2.9 ohm*mm and the PMOS (L = 0.5 um) about 9.5 ohm*mm at ss and 85 C, and Ncasc gets only about 2.1 V of gate drive from the relief level.

The stacks were widened to 16 mm (Nsw, Ncasc) and 40 mm (Psw, Pcasc), which gives 0.44 and 0.56 ohm in the same run. The predrivers were resized for the larger gates (38 pF on Nsw, about 80 pF on Psw).
