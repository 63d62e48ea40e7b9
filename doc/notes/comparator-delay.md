# Comparator delay at 20 mV overdrive

The first cut drove the output inverters straight from the folded-cascode output ob. On the comparator bench at the typical corner the delay at 20 mV overdrive was 28 to 31 ns. Between crossings ob rested at about 2.5 V, and after the input reversed only about 2 uA (the degenerated main pair at 20 mV) was left to pull it down by 1.3 V to the inverter threshold, through about 100 fF of cascode drain and resistor parasitics.

The first inverter now has a 200 k feedback resistor from its output to ob. Its current pulls ob back toward the threshold as soon as the input reverses, so the small signal current no longer has to slew the node alone. The PMOS cascodes and the output mirror were also made smaller to cut the capacitance on ob. The delay is now about 15 ns at both ends of the carrier at typical.
