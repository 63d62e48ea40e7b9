# Junction drop above the planned value

The vf bench at the slow corner (-40 C) forces 0.37 A through the stacks with both off. The output goes to -1.11 V (Ncasc drain junction) and to VDDH + 1.14 V (through the P stack), where the stress analysis assumed 0.97 V.

The drop comes from the kit's junction model at the default drain area of the widened devices. With 0.1 V of bond-wire bounce the output can span -1.2 V to VDDH + 1.25 V, which leaves even less room in the cascode windows at VDDH 4.8 V. The stress row must show whether the riding cascode gates keep every device inside 3.3 V there.
