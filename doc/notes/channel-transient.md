# Channel transient through enable

The first channel decks at typical stopped with "Timestep too small" about 40 ns into the EN edge (reltol 1e-3), or failed their transient operating point (reltol 1e-4). The node that ngspice names, the bench side of the IBIAS pin, is only the first free node of the matrix. With ngdebug set the solution is NaN everywhere by then, so the name says nothing about the cause.

Two design faults sat under it, and both are fixed:
- The DC operating point never converged, because the kit's compiled MOS models get no gmin and many power-down nodes are held by leakage only. The transient then started from a state that was not settled (see the note on the channel operating point).
- Once past the EN edge, the high-side latch of both half-bridges came up in the wrong state while VFL came down, and Psw turned on against Nsw. The battery current reached 1.35 A and the run stopped at 5.3 us (see the note on the half-bridge latch power-up).

With both fixes the channel runs through enable, run rises at 23.3 us, and both outputs switch in phase at the carrier with zero input. The longest run so far (reltol 1e-4, 20 ns maximum step, 1 kHz sine of 0.25 V from 40 us) switched for 67 us without a fault and was then stopped at 90 us. A similar run with a 50 ns maximum step stopped at 72.2 us.

## Remaining failure at logic edges

Runs still stop at single fast edges: the EN input buffer (1.04 us), the carrier's threshold comparator (8.6 us), the two PWM comparators deciding together just before run rises (23.2 us) or an edge during switching (72.2 us). Whether a run stops depends on its step history more than on the circuit. The same deck passed or failed after a change of maximum step, of solver (KLU against Sparse), of pivoting or of the stop points in the control script. A run that failed at the comparator decision failed at the same instant with trap integration and with more iterations per point. It passed with KLU, yet another KLU run failed there. Every attempt after the first rejected one fails again, down to a step of 6e-20 s, with NaN in the solution. This points at the simulator rather than the circuit. Our reading is that the compiled models apply no voltage limiting, so one Newton iteration that overshoots can return NaN, and the retries start from that iterate.

## Speed

| Phase (typical, reltol 1e-4, Sparse) | Maximum step | CPU per simulated us |
|---|---|---|
| Power-down and enable, before run | 50 ns | 5.1 s |
| Switching at 150 kHz, zero input | 20 ns | 15 to 20 s |
| Switching at 150 kHz, 1 kHz sine of 0.25 V | 50 ns | 11 to 26 s |

At reltol 1e-3 the enable phase costs about 3.9 s per us and switching about 8 s per us (10 ns maximum step), but no run at that setting has yet lasted more than 5 us of switching.

Before run rises, an accepted point costs about 10 Newton iterations and 30 % of all points are rejected. Matrix load (device evaluation) takes three quarters of the CPU time. The cost sits at the edges. With KLU one in-phase edge of both outputs took about 1,400 time points: 750 in the 50 ns before the output moves (comparator, input logic, break-before-make sense and predrivers) and 460 in the 80 ns after it, while VDDH, VSSH and the outputs ring at about 250 MHz with 50 mV peak to peak on the package inductance. Between edges the run takes about 100 points per us. At these rates the 1.12 ms sine deck needs several hours, so it does not yet fit the 120-minute CI run.

## Limited PSP build

PSP 103 built from the kit's Verilog-A source with limitlog on every terminal voltage (make psp) takes the channel through enable and switching where the kit's build stops, but the bound matters. With a 4 V bound and gear integration the gain run at typical still stopped at 81.2 us, where comparator A decided inside one 10 ns step and every retry down to 1.25e-20 s failed. The same deck to 84 us ran through with trapezoidal integration, with a 5 ns step, and with a 1 V bound, and the whole gain run (279 us) ran through with a 1 V bound and either method, and with a 4 V bound and trapezoidal integration. The gain errors agree within 0.04 dB (-0.050, -0.057 and -0.086 dB).

Trapezoidal integration is not safe here, though. In the stress runs at typical and slow it pumped the floating mid nodes of series stacks beyond both rails (the carrier latch's q1 and q2 to 6.5 V, the half-bridge's a_mid to -3.8 V), so the stress figure came out at 6.6 and 9.4 V on devices of the VDDA domain. The same nodes stay within the rails under gear integration. Trapezoidal integration does not damp the error on a node held only by capacitance, and the junction diodes rectify it. We therefore keep gear integration and the 1 V bound, at 2,890 s of CPU for the 279 us gain run. Every run is in the channel run table.

**The gain window at the slow corner.** The gain deck averaged ten carrier periods from a fixed start and stepped its input after 11.5 nominal periods. At the slow corner the carrier runs 16 % slow, so the positive window took in the input step and the negative window had no end, and the run gave no figure (stand-in, gain, slow, 2.7 V). The deck now averages eight periods, which fit, and refuses to print a figure when the positive window ends after the step.
