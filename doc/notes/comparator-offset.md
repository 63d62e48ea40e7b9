# Comparator offset from a cascode in triode

With the feedforward inputs at equal levels, the comparator bench at the typical corner showed both instances switching 12 mV early at either end of the carrier. The stacked-diode input of the output mirror held oa at about 2.0 V, and with vcp at 1.29 V the left PMOS cascode (XPC1) had only 0.28 V across it and sat in triode while its partner on ob was saturated.

The folding sources and cascodes were widened (Vov near 0.25 V) and the mirror devices widened too, which brings oa down to about 1.6 V and vcp up to about 1.5 V. The systematic offset dropped to about 2.5 mV, and to about 4.5 mV after the cascodes were made smaller again for speed.
