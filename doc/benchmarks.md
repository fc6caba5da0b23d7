# Benchmark record

Simulation time is what limits the whole-circuit benches, so the cost of each is recorded here. These are records of runs, not timed tests. CPU time is user plus system time of the ngspice process, as the benches print it (`cpu_s`), or as ngspice's shell reported it.

## Benches of the sign-off configuration

| Bench | Circuit | Simulated | CPU a run | Runs in CI | Run |
|---|---|---|---|---|---|
| ramp | core with two channels from power-up: track, ramp, both comparators; XSPICE set-reset stand-in for qmux | 200 ns | 78 to 105 s, 42 CPU-minutes over the 27 runs | 27 (8 mismatch samples and the nominal one at three corners) | `cpu_s` of each run in the CI run below |
| loop | tracking block in a 40 ns transient, then the averaged loop in AC | 40 ns and AC | 10 to 12 s | 3 | `signoff sim signoff/cuari.toml loop --corner C --samples 0` |
| noise | DAC, frozen ramp and comparators, .noise | AC | a few seconds | 3 | `signoff sim signoff/cuari.toml noise --corner C --samples 0` |
| ontime | on-time generator, calibration logic and the tracking loop, reset released at 64 ns | 148 ns, three supply runs | about 4.7, 4.8 and 7.1 CPU-minutes at tt, ss_cold and ff_hot | 3 | the CI run below |
| pi | whole circuit with the logic in d_cosim, reset released at 70 ns | 274 ns | about 17, 11 and 20 CPU-minutes at tt, ss_cold and ff_hot | 3 | the CI run below |
| walk | whole circuit with the logic in d_cosim, reset released at 70 ns | 261 ns | about 16 CPU-minutes at tt | 1 | the CI run below |

The CI run is `.ci/run` on a clean clone of commit 6aed710 with an empty HOME, on eight cores. It ended SIGNOFF OPEN with exit 0 after 1390 s (23 minutes), with 76 unit tests passed. The ramp figures are the `cpu_s` that each run printed. The other benches print no CPU time, and each simulation runs on one core, so the wall time of each run, taken from its files, stands for its CPU time. The benches took about 123 CPU-minutes in all (ramp 42, pi 48, walk 16, on-time 16.5, loop and noise under 1), and the longest run was pi at ff_hot with about 20 CPU-minutes, so CI is within 60 minutes and 350 CPU-minutes and every run within 50 CPU-minutes. pi and the walk stopped at their loop check after the full simulation, so their cost is that of a complete run.

The circuit and the benches are the same as in the CI run of commit fefc383, which took 3914 s (65 minutes) and about 348 CPU-minutes, with pi at ff_hot about 55 CPU-minutes and the ramp runs 192 to 326 s of `cpu_s`. The ramp bench's own CPU time fell by about the same factor of 2.5 to 3 as the others, so the difference is in the machine, and the margin to the limits depends on it.

## Design benches outside sign-off

| Bench | Circuit | Simulated | CPU | Run |
|---|---|---|---|---|
| timing | whole circuit through codes 0, 31, 32 and 31 | 154 ns | about 22 minutes at tt (wall time, beside other runs) | `signoff sim bench/blocks.toml timing --corner C` |
| clock | four cml2cmos, qmux and DAC, ramp and comparator stand-ins | 48 ns | about 10 minutes at tt | ngspice on the deck, as the multiplexer's design runs |
| comp | comparator with its bias, one cycle every 2 ns | 13 ns | a few seconds | `signoff sim bench/blocks.toml comp --corner C --samples 0` |
| comp_offset | DC sweep of the comparator's trip point | DC | about 1 minute for 20 samples | `signoff sim bench/blocks.toml comp_offset --corner tt --samples 20` |
| channel | track and both ramp channels with comparator and multiplexer stand-ins | 49.5 ns | 80 to 102 s | `signoff sim bench/blocks.toml channel --corner C --samples 0` |
| delayline | on-time generator with cal held high, fixed idelay | trim sweep and search | 75 to 90 s | `signoff sim bench/blocks.toml delayline --corner C --samples 0` |

## Maximum time step

The benches give ngspice's transient a maximum step on purpose (`.tran 10p STOP 0 TMAX`), because `.tran 10p` alone also caps the step at 10 ps. On the ramp deck at tt, with an intermediate version of the two-capacitor core during design, a maximum step of 20 ps and one of 50 ps gave per-cycle slopes 0.016% apart at the same CPU time (471 s); that run is not repeated on this schematic, and the comparison against 10 ps ran on a circuit that did not work and is not kept. The ramp bench, pi and the walk now all use 50 ps; neither the two-channel core nor the whole circuit has been compared against a finer step.

## Earlier records

| Bench | Circuit | Simulated | Time | Settings | Run |
|---|---|---|---|---|---|
| pi, tt | first whole circuit: 833 MOS, logic in d_cosim | 504 ns | did not finish in 90 min | gear, reltol = 1e-4 | `signoff sim`, beside other work |
| pi, tt | first whole circuit: 908 MOS, 72 rppd, 26 MIM, logic in d_cosim | 504 ns | 43 min | trapezoidal, reltol = 1e-3 | `signoff run`, eight runs sharing eight cores |
| ramp, tt | first core: 177 MOS | 500 ns | 18 min against 8 min | gear, reltol = 1e-4 against trapezoidal, reltol = 1e-3 | `signoff sim`, two runs side by side |
| walk, tt | first whole circuit, 908 MOS | 655 ns | 63 min | trapezoidal, reltol = 1e-3 | `signoff run`, after the pi runs |

On the first core's ramp bench the two settings gave the same swing within 0.1% (203.14 against 202.95 mV), so every bench runs with trapezoidal integration at reltol = 1e-3. The first full `signoff run` took 89 minutes on eight cores.
