# awabridge

awabridge is a filterless class-D speaker driver IP in IHP SG13G2. One bridge-tied channel drives an 8 ohm speaker straight from a 2.7 to 4.8 V battery (VDDH) and a 2.65 V analog supply (VDDA), aiming at 300 mW with 75 % efficiency. It uses only the 3.3 V sg13_hv devices, rppd resistors and cap_cmim capacitors. The battery is above every device's rating, so each output switch sits under a cascode whose gate follows an always-on divider. Everything is hand-written SPICE, simulated in ngspice against the kit's models.

```
 INP,INN -Rin-+-[OTA + C1]--+-[gm-C + C2]--+- comparator A - level shift - BBM predrivers - half-bridge A -- OUTP -+
              |  1st integ. |  2nd integ.  +- comparator B - level shift - BBM predrivers - half-bridge B -- OUTN -+ 8 ohm
              |             +- feedforward +        ^ triangle carrier (150 or 580 kHz)                            + coil
              +----------------- Rfb from OUTP and OUTN -------------------------------------------------------------+
 bias (IBIAS 10 uA, enable sequence) . always-on divider . floating rail VFL . cascode gate restore per half-bridge
```

## Results

All figures are from the schematic (no block is drawn yet) and were made with `signoff sim` or `signoff run` on signoff/awabridge.toml. The row names are those of the sign-off configuration. A row that is not met stands in signoff/pending with its reason.

| Row | Limit | Result | Run |
|---|---|---|---|
| sine_typical, 1 kHz gain error at half full scale | within 0.5 dB | not measured: the CI run stopped at a logic edge at 66 us, and a whole run needs 4 to 6 h of CPU (below) | sine, typical |
| gain, DC gain error at +-50 % full scale | within 0.5 dB | not measured, same cause | gain, 24 runs |
| stress, largest device voltage at VDDH 4.8 V | 3.3 V | not measured, same cause | stress, 3 corners |
| efficiency at 300 mW, slow, 85 C | at least 75 % | not measured, same cause | efficiency, slow |
| idle power, 580 kHz | at most 10 mW | not measured, same cause | idle, typical |
| powerdown_current, fast, 85 C | at most 5 uA | 3.30 uA | powerdown, fast (run with rshunt 1e12; the committed 1e11 adds about 50 nA) |
| ota_phase_margin | at least 60 deg | 88.7 deg, worst of 12 runs (3 corners, fsel 0 and 1, gsel 0 and 3) | ota_loop, all corners |
| gmc_phase_margin | at least 60 deg | 72.0 deg, worst of 6 runs (fast, fsel 1) | gmc_loop, all corners |
| carrier_startup | at most 50 us | 15.0 us, worst of 6 runs (slow, fsel 0) | carrier, all corners |
| model_dc, psrr, thdn, max_power | | not built (no loop model yet) | |

Block figures measured on the way (schematic):

| Figure | Result | Run |
|---|---|---|
| Stack resistance at 0.37 A, VDDH 3.6 V, slow, 85 C | N stack 0.44 ohm, P stack 0.56 ohm | stack, slow, temp 85 |
| Junction drop of the stacks at 0.37 A, slow, -40 C | 1.11 V below VSSH, 1.14 V above VDDH | vf, slow |
| Half-bridge output edges into the speaker, typical | 1.5 ns rise, 1.6 ns fall (run before the latch start-up capacitor was added) | halfbridge, typical |
| OTA open-loop gain, CMRR at 217 Hz | 87 dB, 110 dB | ota_ac, typical |
| Carrier frequency, fsel 0 and 1 | 152.5 and 567 kHz (typical), 126.6 and 472.8 kHz (slow), 185.9 and 688.6 kHz (fast) | carrier, all corners |
| Comparator delay, A-to-B match | 15.6 ns, 2.9 ns (limit 1 ns missed) | comparator, typical |

## Where the channel stands

The channel runs through enable and switches with the loop closed at the typical corner, but two things keep its rows open. A run can still stop at a single fast logic edge (the EN buffer, a comparator decision, the Schmitt trigger that raises run) with ngspice reporting a time step of 6e-20 s, and whether it does depends on the run's step history. The longest run so far switched for 67 us after run rose. The channel also simulates slowly, at 11 to 26 s of CPU per microsecond while switching, so the 1.12 ms sine and efficiency decks do not fit a CI run. The notes in doc/notes give the details, and the channel rows stand in signoff/pending.

## Setting up and running

The machine needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT` (with its OSDI models), Python 3 and the `signoff` command. signoff is the project's sign-off tool: only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all set-up on a fresh machine:

```
make channel   # installs the Python packages, runs the channel at typical through enable and ten carrier periods, and plots its output to build/channel/channel_typical.png
make test      # installs the Python packages and runs the tests of the measurement code
```

`make sine` runs the 1 kHz sine deck (several hours at present), `make signoff` runs the whole sign-off configuration, and `make bench BENCH=ota_loop CORNER=slow` runs one bench at one corner. CI (.ci/run) runs the tests, then `signoff run` on every configuration under signoff/, then prints signoff/pending. On a fresh clone with an empty HOME it took 38 min on 8 cores and ended SIGNOFF OPEN.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and channel.spice, the die netlist that joins them |
| benches/ | ngspice decks, the board and package model (board.spice) and the shared pin sources (pins.spice) |
| awabridge/ | Python measurement code: the stress measurement, the raw-file reader, the plot |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code, self-made cases in tests/cases and planted faults in tests/faults |
| doc/ | design review table and notes on each design failure |

## Bench wall times

Measured on one core of the development machine while designing.

| Bench | Wall time per run |
|---|---|
| ota_loop, gmc_loop and carrier, all 24 runs on 3 cores | 1 min 51 s in all |
| halfbridge, 30 us of switching at a 0.5 ns maximum step | 82 s |
| stack, vf | under 10 s |
| rail | 3 to 3.5 min |
| powerdown, 60 us in power-down | about 7 min |
| channel decks before run rises | about 5 s of CPU per simulated microsecond |
| channel decks while switching | 11 to 26 s of CPU per simulated microsecond, so the 1.12 ms sine deck needs 4 to 6 h |
