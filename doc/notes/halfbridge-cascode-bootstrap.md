# Cascode gates bootstrapped with the output

In the halfbridge bench at typical, the first cut let VCN and VCP ride the output through 1.8 and 3 pF of cap_cmim, restored by 4 to 6 um switches. During the dead time after Nsw turned off, the coil drove the output to 6.35 V, VCN rose to 6.7 V and the mid node X to 5.2 V.

The cascodes' own gate capacitance (19 pF for Ncasc, 40 pF for Pcasc at the first widths) is coupled to their channels. With only a small switch holding the gate, the gate followed the output almost one to one. Pcasc then turned off when it should have conducted the coil current back to VDDH, so the current went through two junctions in series.

Each cascode gate now has its own decoupling (40 pF, VCN to VSSH and VCP to VDDH) and restore switches of 60 to 80 um, so the coupling caps move it by about a tenth of the output step as planned. The output now peaks at VDDH plus 1.3 V in the dead time at typical, with X held near 1.8 V. At VDDH 4.8 V this peak still has to be checked by the stress row.

The mid-node caps were also cut from 4.5 to 2 pF. With the larger value X ended above VCN minus a threshold after each rising edge, and nothing discharges it until the next falling edge.
