# gm-C common-mode loop margin of 27 degrees

The first gmc_loop run at the typical corner gave a common-mode phase margin of 27 degrees (fsel = 0) and 23 degrees (fsel = 1), with the crossover near 8 MHz. The output nodes carry only the comparator inputs, so the common-mode pole is high, and the CMFB pairs (125 k degeneration) had too much transconductance against the pole at the load gates (40 um by 4 um PMOS loads).

We raised the CMFB degeneration to 500 k, drawn 0.5 um wide to keep its own capacitance low, and shrank the loads and the CMFB diode to L = 2 um. The crossover is now 3.3 to 4.2 MHz and the margin 71 to 78 degrees over the three corners. No capacitor was added on the outputs, because it would add to C2 and move tau2 differently at the two carriers.
