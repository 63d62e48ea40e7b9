# Carrier frequency over the passive corners

The carrier period is set by the rppd set resistor and the cap_cmim bank, so it moves with the product of the two. At the slow corner (rppd wcs, cap_cmim wcs, -40 C) both are 10 % high, and the carrier bench gives 126.6 kHz and 473 kHz. At the fast corner (both bcs, 85 C) it gives 185.9 kHz and 689 kHz. That is -16 % and +22 %, outside a +-10 % window around 150 and 580 kHz.

This is open. The loop filter time constants (Rfb*C1 and the gm-C stage) use the same two device types and move by the same factor, so the ratio of carrier period to loop time constants holds at every corner, which is what the loop needs. Holding the absolute frequency within +-10 % would need a current that does not scale with rppd (for example one taken from ib, which leaves about +-6 % from cap_cmim and VDDA), and that gives up the tracking.
