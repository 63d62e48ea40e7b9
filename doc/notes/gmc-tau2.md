# gm-C time constant 15 % long

With the degeneration resistor set to 241 k (248 k less an estimated 7 k for 2/gm), the loop_filter bench at the typical corner gave tau2 = 18.2 us at fsel = 0 against 15.9 us. The input pair at 10 uA is not as deep in weak inversion as assumed, and it adds about 44 k in series with the resistor.

The resistor is now 204 k, which gives 15.7 us and 4.07 us at the typical corner. Because part of the transconductance comes from the transistors, tau2 does not track Rfb*C1 exactly. Over the corners tau1/tau2 stays within 1.60 to 1.69 (typical 1.64).
