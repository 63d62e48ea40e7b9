# Carrier runs slow at 580 kHz

The carrier bench at the typical corner gave 551 kHz at fsel = 1 against 148.6 kHz at fsel = 0, and the triangle overshot both thresholds by about 22 mV. The two threshold comparators inside the carrier took about 19 ns to flip, and at 580 kHz the ramp moves 1.15 V/us, so each turn came late. At 150 kHz the same delay costs under 1 %.

We raised the comparator tails and second-stage sinks from 8 and 10 uA to 12 uA each, and halved the threshold ladder current (10 k units, 5 uA) to pay for it. The set resistor was then trimmed from 65 k to 63 k (unit length 18.6 um) to centre both carriers. The typical corner now gives 152.5 kHz and 567 kHz at 87 uA.
