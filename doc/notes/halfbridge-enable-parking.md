# Level shifter and P sense held the battery at enable

Parking the level shifter and the P-sense branch with bon (finding F2) fixed power-down, but the half-bridge bench with real neighbours then showed 4.8 V at enable on xls_p2 and xps_pc (stand-in, schematic, every corner). When bon rises, run is still low, so ab is high and the pull-down drags ls4 to ground while VFL has not yet left VDDH, and the P-sense return does the same to ps2.

The level-shifter pull-downs and the P-sense return are now enabled by run, which rises about 20 us after bon, through a 200 k and 5 pF delay that keeps them enabled for about 1 us after run falls, so the P-off command still reaches the latch at disable. The next run of the bench (halfbridge_stress, every corner) no longer showed the level shifter or the P sense at enable; the VCP pull-down sets the enable figure now (third review, E4).
