* Output stack with its cascode gates driven by the target functions, one falling and one rising edge
* The gate functions are the output stage plan's, as ideal sources behind 5 ohm. The switch gates are
* driven through 30 ohm with hold-off switches, and the coil is a fixed 0.37 A, into the output on one
* copy of the bench and out of it on the other.

.option rshunt=1e11

.subckt target_stack out ng pg vxc vyc vdda vddh vssh
xnsw x ng vssh vssh sg13_hv_nmos w=16000u l=0.6u ng=1600
xncasc out vcn x x sg13_hv_nmos w=16000u l=0.6u ng=1600
xpsw y pg vddh vddh sg13_hv_pmos w=40000u l=0.5u ng=4000
xpcasc out vcp y y sg13_hv_pmos w=40000u l=0.5u ng=4000

* gate functions
bcn vcn_t vssh v='1.6 + 0.25*(v(out)-v(vssh)) + 0.5*(v(pg)-v(vddh)+2.65)/2.65 + 0.5*(v(ng)-v(vssh))/v(vdda)'
rcn vcn_t vcn 5
bcp vcp_t vssh v='v(vddh)-v(vssh) - 1.6 - 0.25*(v(vddh)-v(out)) - 0.5*(1-(v(ng)-v(vssh))/v(vdda)) - 0.5*(v(vddh)-v(pg))/2.65'
rcp vcp_t vcp 5

* mid-node clamps and slope capacitors
xxc vssh vxc x x sg13_hv_pmos w=2000u l=0.5u ng=200
xyc vddh vyc y y sg13_hv_nmos w=2000u l=0.6u ng=200
csrn out ng 40p
csrp out pg 40p
.ends target_stack

.subckt edges out vdda current=0.37
* Battery through bond wires, with on-chip damped decoupling
vbat vbat 0 {vddh}
lvddh vbat vddh_r 0.4n
rvddh vddh_r vddh 35m
lvssh 0 vssh_r 0.4n
rvssh vssh_r vssh 35m
cdec vddh dec 300p
rdec dec vssh 2

* P off at 100 ns, N on at 110 ns, N off at 200 ns, P on at 210 ns
vpg pg_s 0 pwl(0 {vddh-2.65} 100n {vddh-2.65} 105n {vddh} 210n {vddh} 215n {vddh-2.65})
rpg pg_s pg 30
vng ng_s 0 pwl(0 0 110n 0 115n {vdd} 200n {vdd} 205n 0)
rng ng_s ng 30

* hold-off of the switch that is off, 3 ohm
shn ng vssh hold_n 0 hold
shp pg vddh hold_p 0 hold
vhn hold_n 0 pwl(0 1 110n 1 110.1n 0 215n 0 215.1n 1)
vhp hold_p 0 pwl(0 0 115n 0 115.1n 1 210n 1 210.1n 0)
.model hold sw vt=0.5 vh=0.01 ron=3 roff=1e9

vxc vxc 0 2.0
vyc vyc 0 {vddh-2.1}
xstack out ng pg vxc vyc vdda vddh vssh target_stack
cout out 0 5p
iload 0 out {current}

.ends edges

vana vdda 0 {vdd}
xinto out_into vdda edges current=0.37
xout out_out vdda edges current=-0.37

* Phases: 1 settle, 2 switching
vphase phase 0 pwl(0 1 50n 1 50.01n 2)

.tran 0.05n 300n 0 0.05n
.meas tran out_max max v(out_into) from=60n
.meas tran out_min min v(out_out) from=60n
.end
