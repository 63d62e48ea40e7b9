* Two devices in one cell, for the stress measurement tests
.subckt pair a b c vdd
xfirst a b 0 0 sg13_hv_nmos w=1u l=0.6u
xsecond c b vdd vdd sg13_hv_pmos w=1u
+ l=0.5u
.ends pair
xtop n1 n2 n3 supply pair
vphase phase 0 pwl(0 1 1u 2)
.end
