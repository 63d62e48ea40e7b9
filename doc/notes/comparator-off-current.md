# Comparator draws current with the bias off

A scratch run of the comparator with ib at zero drew 12 uA from VDDA at the typical corner. The off state pulled ob to VDDA, which drove the first inverter output low, and the 200 k feedback resistor between the two then carried VDDA/200 k.

In the off state ob and the first inverter output are now both pulled low, and a PMOS header (gated by the ready signal) cuts the first inverter from VDDA. The resistor then sees no voltage, and the output still rests low.
