# Half-bridge: shoot-through while VFL comes down at enable

**Symptom.** In the channel enable run at typical (sine deck cut to 8 us, DC input, reltol 1e-4, VDDH 3.6 V), the battery current rose to 1.35 A between 3 and 5 us and the transient stopped at 5.3 us with "Timestep too small". Bon was high and run still low, so Nsw held both outputs low, yet the Psw gate followed VFL down (pg at 1.75 V when the run stopped). Psw and Nsw were on together. At reltol 1e-3 the same run stopped at 2.6 us with 30 mA of battery current and rising.

**Cause.** In power-down VFL sits at VDDH, so the high-side latch and the P predriver have no supply and every node of that domain floats near VDDH. When VFL comes down after enable, the latch decides before the level shifter can act, because the pull-down reaches the latch only through the PMOS cascode whose gate is on VFL. That cascode conducts only once VFL is a threshold below the latch node. The latch came up with lp low, the predriver chain followed it with well under 1 V of supply, and pg went down with VFL.

**Fix.** A 150 fF cap_cmim from ln to VFL sets the power-up state. As VFL falls, ln is dragged down with it while lp stays near VDDH, so the latch comes up with Psw off, which is also the state the level shifter asks for while run is low. In the same run pg now stays at VDDH, the battery current peaks near 1.4 mA (the rail pulling VFL down), and the channel runs on into switching, at reltol 1e-3 and 1e-4 alike.

A second capacitor, from lp to VDDH, was tried first. It doubled the delay from a falling input to the falling output on the half-bridge bench (27 ns to 54 ns), because lp rises through the weak latch PMOS at every P turn-off. With the capacitor on ln alone that delay is 29.6 ns, and the rising delay stays at 7.5 ns.

A single half-bridge with ideal supplies and VFL ramped down over 2 us shows the same race at the corners of the battery range. At VDDH 4.8 V the old latch let pg fall to 2.94 V and drew 1.79 A, and with the capacitor pg stays above 4.54 V and the peak is 1.1 mA. At VDDH 2.7 V the latch now comes up right, but the predriver chain lags behind it: while the high side has under 1 V, h3 stays high (its load is mostly the PMOS gate, coupled to VDDH), and pg dips to 1.9 V with 45 mA for some tens of nanoseconds. The old latch happened to give a smaller dip there (pg 2.37 V, 57 uA). That case is still open, and a complete fix must also hold h3 low (or pg high) until the high side has its supply.
