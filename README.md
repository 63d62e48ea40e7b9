# awabridge

awabridge is a filterless class-D speaker driver IP in IHP SG13G2. One bridge-tied channel drives an 8 ohm speaker straight from a 2.7 to 4.8 V battery (VDDH) and a 2.65 V analog supply (VDDA), aiming at 300 mW with 75 % efficiency. It uses only the 3.3 V sg13_hv devices, rppd resistors and cap_cmim capacitors. The battery is above every device's rating, so each output switch sits under a cascode. The cascode gates follow the output and the switch requests through active drivers while the channel runs, and an always-on divider holds them in power-down. Everything is hand-written SPICE, simulated in ngspice against the kit's models. The project needs the `signoff` command, its sign-off tool: only a last line of SIGNOFF PASS is signed off.

```
 INP,INN -Rin-+-[OTA + C1]--+-[gm-C + C2]--+- comparator A - level shift - BBM predrivers - half-bridge A -- OUTP -+
              |  1st integ. |  2nd integ.  +- comparator B - level shift - BBM predrivers - half-bridge B -- OUTN -+ 8 ohm
              |             +- feedforward +        ^ triangle carrier (150 or 580 kHz)                            + coil
              +----------------- Rfb from OUTP and OUTN -------------------------------------------------------------+
 bias (IBIAS 10 uA, enable sequence) . always-on divider . floating rail VFL . cascode gate drivers per half-bridge
```

## Results

The channel's figures are from the schematic. The half-bridge is drawn whole (doc/halfbridge_layout.png) and signoff/halfbridge.toml judges it alone, extracted. Two kinds of run make the figures. `signoff run` on the two configurations runs every bench on the kit's PSP build, and that is what signs off. The channel decks die there within 1 to 40 us (the kit's compiled PSP has no Newton limiting), so they also run on the stand-in: the same deck at the same corner on a PSP build with Newton limiting, differing in nothing else (below). A row that is not met in `signoff run` stands in signoff/pending with its reason and, for the channel rows, the stand-in's figure.

| Row | Limit | Result | Run |
|---|---|---|---|
| sine_typical, 1 kHz gain error at half full scale | within 0.5 dB | -0.025 dB with the first output stage (stand-in, plot in doc/sine_typical.png), not rerun with the present one; signoff: the kit build stops at 1.04 us (CI of 4216915) | sine, typical (stand-in) |
| gain, DC gain error at +-50 % full scale | within 0.5 dB | -0.027 dB at typical, 150 kHz, VDDH 3.6 V, gain 3 (stand-in, CI of 4216915) and +0.032 dB at fast, 580 kHz, VDDH 4.8 V, gain 1 (stand-in); at slow, 2.7 V the run gave no figure because its window ran past the input step with the slower carrier (the bench now averages 8 periods); the other 21 runs are not made yet; signoff: the kit build stops every run, at 1.04 us at typical, VDDH 2.7 V (CI of 4216915) | gain (stand-in; typical in CI) |
| stress, largest device voltage at VDDH 4.8 V | 3.3 V | half-bridge bench with real neighbours, present cells: 3.22 V typical, 3.25 V fast, 3.58 V slow (Psw on the first P turn-off, and Pcasc 3.47 V at enable); the channel deck with the cells before the level-shifter and enable fixes: 4.15 V typical, 4.57 V fast at enable, its operating point fails at slow | halfbridge_stress, every corner (stand-in); stress, typical and fast (stand-in) |
| bridge_stress, drawn half-bridge alone | 3.3 V | extracted, kit's build: 3.45 V typical, 3.71 V slow, 4.33 V fast (Pcasc gate-drain; at fast at enable), missed | bridge_stress, every corner (signoff/halfbridge.toml, CI of 4216915) |
| efficiency at 300 mW, slow, 85 C | at least 75 % | 83.9 % at 321 mW with the present output stage, schematic half-bridge (stand-in; the row asks for the extracted one) | efficiency, slow, 85 C, VDDH 3.6 V (stand-in) |
| idle power, 580 kHz | at most 10 mW | 14.07 mW with the present output stage (stand-in; 6.12 mW with the first), missed: one half-bridge draws about 5.2 mW at idle (doc/notes/halfbridge-idle-power.md); signoff: the kit build stops at 1.04 us (CI of 4216915) | idle, typical, fsel 1 (stand-in) |
| powerdown_current, fast, 85 C | at most 5 uA | 2.69 uA (VDDA draws 10.5 uA), with the present cells and the channel decks' 1e10 shunts. This is the settled current: the bench starts from the DC operating point. Right after the battery is applied with EN low nothing drives the Psw gates, which reach VDDH only by leakage, so at fast, 85 C the battery current is above the specification's 5 uA for the first milliseconds (no bench ramps the battery) | powerdown, fast (signoff sim, CI of 4216915) |
| ota_phase_margin | at least 60 deg | 88.7 deg, worst of 12 runs (3 corners, fsel 0 and 1, gsel 0 and 3) | ota_loop, all corners |
| gmc_phase_margin | at least 60 deg | 72.0 deg, worst of 6 runs (fast, fsel 1) | gmc_loop, all corners |
| carrier_startup | at most 50 us | 15.0 us, worst of 6 runs (slow, fsel 0) | carrier, all corners |
| model_dc, psrr, thdn, max_power | | not built (no loop model yet) | |

The stand-in runs, failures too, are listed with their CPU time and the source they ran from in doc/channel-runs.md.

Block figures measured on the way (schematic):

| Figure | Result | Run |
|---|---|---|
| Stack resistance at 0.37 A, VDDH 2.7 V, slow, 85 C, levels from the real bias, divider and rail | N stack 0.40 ohm, P stack 0.65 ohm | stack, slow, temp 85 (stand-in) |
| Junction drop of the stacks at 0.37 A in power-down, slow, -40 C, real neighbours | 0.93 V below VSSH, 0.86 V above VDDH | vf, slow (stand-in) |
| Half-bridge at VDDH 2.7 V, slow, -40 C | switches with 0.20 A each way in the coil; output rise 15.9 ns and fall 12.8 ns with the rail's 300 pF (9.9 and 12.3 ns with 2 nF), Psw gate down to 0.51 V | halfbridge, slow, vddh 2.7 (stand-in, rail change alone) |
| Power-down at VDDH 4.8 V, fast, 85 C | largest device voltage 3.13 V, VDDH 3.26 uA settled | powerdown_stress, fast (stand-in) |
| Output stack, target gate functions | 3.36 V slow, 3.17 V fast, 3.23 V typical, 0.37 A each way | stack_drive (stand-in) |
| OTA open-loop gain, CMRR at 217 Hz | 87 dB, 110 dB | ota_ac, typical |
| Carrier frequency, fsel 0 and 1 | 152.5 and 567 kHz (typical), 126.6 and 472.8 kHz (slow), 185.9 and 688.6 kHz (fast) | carrier, all corners |
| Comparator delay, A-to-B match | 15.6 ns, 2.9 ns (limit 1 ns missed) | comparator, typical |
| VFL bump on each P turn-on, both half-bridges at 580 kHz | 372 mV typical, 279 mV slow, 431 mV fast with 300 pF and the sink | rail, all corners |
| Drawn half-bridge | 1,592 x 786 um, LVS matched, DRC clean but for the chip-total MIM recommendation | make layout, signoff/halfbridge.toml |
| Carrier VDDA current in power-down, fast, 85 C | 0.011 uA | carrier alone, source-stepped DC point, then 20 us of transient |

## Area

Estimated by `python3 -m awabridge.area` from the device sizes in cells/, with the kit's layout rules for each device and a routing factor of 2 on MOS and resistor area. MIM is counted as drawn.

| Block | In channel | MOS | Resistor | MIM | Block area |
|---|---|---|---|---|---|
| bias | 1 | 880 um2 | 1,905 um2 | 10,363 um2 | 15,933 um2 |
| divider | 1 | 323 um2 | 3,478 um2 | 0.272 mm2 | 0.280 mm2 |
| rail | 1 | 6,900 um2 | 14,077 um2 | 0.458 mm2 | 0.500 mm2 |
| network | 1 | 1,201 um2 | 27,104 um2 | 0.145 mm2 | 0.202 mm2 |
| ota | 1 | 2,362 um2 | 2,601 um2 | 740 um2 | 10,666 um2 |
| gmc | 1 | 1,152 um2 | 4,743 um2 | 45,976 um2 | 57,766 um2 |
| carrier | 1 | 1,083 um2 | 4,243 um2 | 47,085 um2 | 57,737 um2 |
| comparator | 2 | 891 um2 | 1,975 um2 | 0 um2 | 5,733 um2 |
| halfbridge | 2 | 0.206 mm2 | 11,187 um2 | 0.272 mm2 | 0.707 mm2 |
| channel total | 11 | 0.429 mm2 | 84,477 um2 | 1.524 mm2 | 2.551 mm2 |

The half-bridges now hold their cascode gates actively, so the divider's decoupling fell from 2.16 nF to 400 pF and the rail's cascode levels from 1 nF to 150 pF each, while each half-bridge gained about 400 pF of drive networks, slope capacitors and reference decoupling. VFL's 2 nF has since become 300 pF behind an NMOS sink in the rail (doc/notes/rail-vfl-sink.md), so the channel holds 1.52 mm2 of MIM. The aim is well under 1.5 mm2, and the kit's DRC deck recommends at most 0.175 mm2 per chip, which one drawn half-bridge alone exceeds (0.264 mm2).

## Where the channel stands

On the stand-in, with the first output stage, the channel ran through enable and switched with the loop closed: 1 kHz gain within 0.03 dB of 3, DC gain at the highest gain code within 0.04 dB and 6.1 mW idle at 580 kHz. That stage put 5.0 to 5.3 V on Psw at VDDH 4.8 V. The output stage has since been rebuilt (doc/output_stage.md): each cascode gate is driven by a class-AB follower pair whose gates ride the output and the switch requests, slope capacitors set the edges, hold-offs keep the off switch off, and clamps bound the mid nodes. With it the channel gives 83.9 % at 321 mW (slow, 85 C) and DC gain within 0.04 dB at typical and fast, but 14.1 mW at idle, over the 10 mW limit. On the half-bridge bench with real neighbours the largest device voltage is 3.22 V at typical and 3.25 V at fast through enable, switching and disable, and 3.58 V at slow, where Psw takes the first P turn-off after run. The half-bridge is drawn whole and matches its schematic. Extracted and simulated alone on the kit's build it reaches 3.45 V at typical, 3.71 V at slow and 4.33 V at fast, all on Pcasc (bridge_stress), so the drawn stage is not yet within its limit. The open items stand in signoff/pending.

## Setting up and running

The machine needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT` (with its OSDI models and Verilog-A sources), OpenVAF, Magic, Netgen, Python 3 and the `signoff` command. signoff is the project's sign-off tool: only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all set-up on a fresh machine:

```
make channel   # installs the Python packages, builds the limited PSP, runs the channel at typical through enable and ten carrier periods on the stand-in, and plots its output to build/channel/channel_typical.png
make test      # installs the Python packages, builds the limited PSP and runs the tests
```

`make layout` draws the half-bridge (the output stack, the drive block on its left and the cascode gate drivers on its right), extracts and matches the stack and the whole cell, and merges the parallel fingers of the extracted netlist into build/layout/halfbridge_merged.spice, which signoff/halfbridge.toml simulates. `make layout-drc` runs the kit's KLayout deck on it (it reports the chip-total MIM recommendation, MIM.gR, and so exits with an error), `make signoff` runs the whole sign-off configuration, and `make bench BENCH=ota_loop CORNER=slow` runs one bench at one corner. `make channel-runs` runs every channel run of benches/channel_runs.txt on the stand-in (about 30 h of CPU) and `make record` writes their table to doc/channel-runs.md. `make sine` runs the 1 kHz deck alone. `make crossings` runs each block's shortest bench at the crossing corners of benches/crossings.toml and writes doc/crossings.md, and `make mismatch` runs the fixed-seed mismatch samples of the matched blocks into build/mismatch. CI (.ci/run) starts one stand-in channel run (gain at typical) and `signoff run` on signoff/awabridge.toml beside the tests, then `signoff run` on signoff/halfbridge.toml, which needs the layout that the tests draw, and prints the logs, the stand-in's figures and signoff/pending.

## The stand-in

`make psp` copies the kit's PSP 103 Verilog-A source into build/, applies models/psp103_limit.patch (limitlog with a 1 V bound on every terminal voltage) and compiles it with OpenVAF. `python3 -m awabridge.standin BENCH --corner C [--at vddh=4.8,fsel=1]` writes the deck as the sign-off configuration defines it (corner libraries, options, temperature, parameters, the listed cells and the bench deck) and runs it in ngspice with the limited build in place of the kit's. Its result goes to build/standin/BENCH/TAG/result.json. A test runs three block benches (a DC sweep, an operating point with AC, and a carrier transient) on both builds and checks that they agree within 0.01 to 0.1 %. The channel decks run at reltol 1e-3 with KLU, gear integration and a 10 ns maximum step, and save only what they measure.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and channel.spice, the die netlist that joins them |
| benches/ | ngspice decks, the board and package model (board.spice), the shared pin sources (pins.spice) and the list of stand-in channel runs |
| awabridge/ | Python measurement code: the stress measurement, the raw-file reader, the plot, the stand-in runner, the run table and the area estimate |
| models/ | the Newton-limiting patch for the kit's PSP source |
| layout/ | Magic Tcl layouts: the half-bridge's output stack (make layout, make layout-drc) and the isolated NMOS test cell; the plot of the half-bridge is doc/halfbridge_layout.png |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code and the stand-in, self-made cases in tests/cases and planted faults in tests/faults |
| doc/ | design review table, the output stage plan, the channel run table and notes on each design failure |

## Bench times

Block benches, wall time on one core while designing:

| Bench | Wall time per run |
|---|---|
| ota_loop, gmc_loop and carrier, all 24 runs on 3 cores | 1 min 51 s in all |
| halfbridge, both half-bridges with bias, divider and rail, 100 us at a 2 ns maximum step (stand-in) | 17 to 25 min |
| stack_drive, both current directions, 300 ns | under 1 min |
| make layout (Magic, then signoff extract of the stack and of the whole half-bridge, and the merge) | about 15 min |
| make layout-drc (the kit's KLayout deck on one thread) | about 9 min |
| signoff run on signoff/halfbridge.toml, 4 jobs in CI (DRC, LVS and PEX 6 to 9 min side by side, bridge_stress at three corners on the kit's build 18 min, the layout fault 7 min) | about 25 min |
| stack, 34 us through enable with the real neighbours (stand-in) | about 5 min |
| bridge_stress, one half-bridge, 96 us (stand-in, schematic) | about 7 min |
| vf | under 1 min |
| rail | 3 to 3.5 min |
| powerdown, 60 us in power-down | about 7 min |
| stand-in equivalence test (four benches on both builds, two runs at a time) | about 3.5 min |

Channel decks on the stand-in, CPU time of one run (each run on one core, so wall time is close to it):

| Run | Simulated | CPU | CPU per simulated us |
|---|---|---|---|
| gain, typical, 150 kHz (first output stage) | 279 us | 2,745 s | 9.8 s |
| gain, fast, 580 kHz, VDDH 4.8 V | 166 us | 6,773 s | 41 s |
| idle, typical, 580 kHz | 139 us | 2,962 s | 21 s |
| stress, typical and fast, VDDH 4.8 V | 165 us | 1,901 and 2,034 s | 11.5 to 12.3 s |
| efficiency, slow, 85 C | 1,120 us | 11,052 s | 9.9 s |
| period, typical (first output stage) | 97 us | 840 s | 8.7 s |
| sine, typical (first output stage) | 1,120 us | 11,290 s | 10.1 s |

The rows without a note are the present output stage, run with up to ten jobs on the 8 cores. The 580 kHz runs cost two to four times as much per microsecond, because they have four times the edges. .ci/run on a fresh clone of 4216915 with an empty HOME on 8 cores passed in 25 min 49 s. Its parts: the tests 5 min 38 s of pytest, ending about 6 min in; `signoff run` on signoff/awabridge.toml beside them, ending about 7.5 min in (its channel decks stop within 39 us on the kit's build); `signoff run` on signoff/halfbridge.toml after the tests, ending about 18 min in (DRC 202 s, LVS 270 s and PEX 180 s side by side, bridge_stress at three corners 492 s, the layout fault 230 s); and the stand-in gain run, 1,527 s of CPU, which ends last.
