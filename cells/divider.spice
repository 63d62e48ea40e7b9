* Always-on battery divider for the off-state cascode gates
.subckt divider vcn_off vcp_off vddh vssh

* upper string, 5.1 k squares
Xrt1 vddh nt1 vssh rppd w=0.5u l=510u
Xrt2 nt1 nt2 vssh rppd w=0.5u l=510u
Xrt3 nt2 nt3 vssh rppd w=0.5u l=510u
Xrt4 nt3 nt4 vssh rppd w=0.5u l=510u
Xrt5 nt4 vcn_off vssh rppd w=0.5u l=510u

* threshold pair at mid supply
* Both drops are PMOS in their own wells. An NMOS here sits at VDDH/2 above its bulk, and its
* body effect lifts vcn_off past 3.3 V at a 4.8 V battery.
XMu vcn_off mid mid vcn_off sg13_hv_pmos w=40u l=2u ng=1 $ about 0.65 V at 1.4 uA
XMl mid vcp_off vcp_off mid sg13_hv_pmos w=40u l=2u ng=1 $ same drop below mid

* lower string, mirror of the upper one
Xrb1 vcp_off nb1 vssh rppd w=0.5u l=510u
Xrb2 nb1 nb2 vssh rppd w=0.5u l=510u
Xrb3 nb2 nb3 vssh rppd w=0.5u l=510u
Xrb4 nb3 nb4 vssh rppd w=0.5u l=510u
Xrb5 nb4 vssh vssh rppd w=0.5u l=510u

* decoupling split 1:1 to follow the string ratio
* Each tap moves by half of any battery step, so equal caps to both rails keep it on its level. The taps
* carry no edge charge since the half-bridges hold their cascode gates actively; they only feed 4 Meg holds.
Xcnt vddh vcn_off cap_cmim w=258u l=258u $ 100 pF, 200 pF in all, holds the tap within 10 mV against the 4 Meg holds
Xcnb vcn_off vssh cap_cmim w=258u l=258u $ 100 pF, 200 pF in all, holds the tap within 10 mV against the 4 Meg holds
Xcpt vddh vcp_off cap_cmim w=258u l=258u $ 100 pF, 200 pF in all, holds the tap within 10 mV against the 4 Meg holds
Xcpb vcp_off vssh cap_cmim w=258u l=258u $ 100 pF, 200 pF in all, holds the tap within 10 mV against the 4 Meg holds
.ends divider
