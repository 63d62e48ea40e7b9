# Isolated NMOS for the half-bridge high side

We drew one sg13_hv_nmos (w = 10 um, l = 0.6 um, two fingers) in an isolated p-well to see whether the high side can use NMOS devices with their body on VFL. layout/isolated_nmos.tcl places the kit's transistor generator with its p+ guard ring as the p-well tap, the kit's MV isolation box around it (nBuLay under an NWell ring with an n+ tap ring) and a substrate tap outside, with the ports d, g, s, b, iso and sub labelled on metal. `make isolated-nmos` writes the GDS and runs `signoff extract` on tests/cases/isolated_nmos/isolated_nmos.toml. Magic extracts both fingers with their body on b, a net of its own apart from iso and sub, and netgen matches the schematic. The kit's KLayout decks (main and maximal) find no error. With the nBuLay and its ring left out, b and sub come out shorted, so the separation really comes from the isolation box. Two details matter when the half-bridge is drawn. The NWell ring starts 0.7 um beyond the guard ring's diffusion so that the two ThickGateOx areas merge. At 0.8 um or more the ring's ThickGateOx stands alone, 0.85 um wide, and fails TGO.f. The transistor also needs its gate contacts at both ends, since with the bottom ones left off the generator draws the guard ring's pSD 0.22 um from the gate and the maximal deck reports pSD.j and pSD.j1.

The isolated NMOS is therefore usable, and the high side does not have to move to a driver without NMOS devices in a floating well. The NMOS devices that share VFL as their body can sit in one isolated p-well, and each device that needs its body on its own source gets a box of its own. The ring and the nBuLay go to VDDH, so the p-well junction sees at most VDDH - VFL (2.65 V) and only the nBuLay-to-substrate junction sees the full battery voltage. The ring reaches 2.25 um beyond the guard ring's diffusion on each side and other NWell must stay 2.2 um away (NBL.d), so the test cell with its substrate tap takes 98 um2 for a 10 um device and the devices should be grouped. Note that Magic extracts no diode for the p-well to nBuLay or the nBuLay to substrate junction, so the extracted netlist carries only the wiring capacitance there, and their leakage must be added by hand where the power-down current is checked.
