# Channel transient stops during enable

Every channel deck at typical stops with "Timestep too small" about 40 ns into the EN edge, when EN crosses about 1.2 V at the die (reltol 1e-3), or fails its transient operating point (reltol 1e-4). The node that ngspice names is the bench side of the IBIAS pin, which looks like the first free node of the matrix rather than the cause.

What has been ruled out or seen, each in a shortened copy of the channel deck:
- Without the two half-bridges the run passes, and so does one half-bridge alone. Two half-bridges held in power-down still fail.
- The package model is not the cause: the run also fails with every pin replaced by a 20 mohm resistor.
- Replacing the bias block's outputs by ideal sources still fails at the same instant.
- 10 Meg resistors from every high-side node of the half-bridges to VFL made one run pass, which points at high-side nodes that have no defined level while VFL sits at VDDH in power-down.
- A half-bridge with the full package and ideal rails switches cleanly at 0.5 s per simulated microsecond (reltol 1e-3).

An older set of cells ran 40 us through enable at reltol 1e-4, but at about 16 s per simulated microsecond, so a 1.12 ms sine run would take about five hours. The channel has about 450 MOS devices and 4,700 circuit equations, and matrix load takes two thirds of the time.

The cause is not fixed yet. Every channel row stays pending until it is.
