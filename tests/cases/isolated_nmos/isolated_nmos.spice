* One sg13_hv_nmos in an isolated p-well, with the isolation and the substrate as ports
.subckt isolated_nmos d g s b iso sub
xdevice d g s b sg13_hv_nmos w=10u l=0.6u ng=2
.ends
