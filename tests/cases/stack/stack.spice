* Stacked output stage of the half-bridge, as drawn by layout/halfbridge.tcl
.subckt stack out x y vcn vcp ng pg vddh vssh iso
xpsw y pg vddh vddh sg13_hv_pmos w=40000u l=0.5u ng=4000
xpcasc out vcp y y sg13_hv_pmos w=40000u l=0.5u ng=4000
xncasc out vcn x x sg13_hv_nmos w=16000u l=0.6u ng=1600
xnsw x ng vssh vssh sg13_hv_nmos w=16000u l=0.6u ng=1600
.ends
