# Benchmark record

Simulation time is what limits the whole-circuit benches, so the cost of each is recorded here. These are records of runs, not timed tests. CPU time is user plus system time of the ngspice process, as the benches print it (`cpu_s`), or as ngspice's shell reported it.

## Benches of the sign-off configuration

| Bench | Circuit | Simulated | CPU a run | Runs in CI | Run |
|---|---|---|---|---|---|
| ramp | core with two capacitors: track, ramp, comparator; XSPICE stand-in for qmux | 400 ns | 453 to 631 s (ss_cold), 595 to 771 s (tt), 805 to 918 s (ff_hot), nominal and mismatch samples | 27 (8 mismatch samples and the nominal one at three corners) | `cpu_s` of each run in the `signoff run` below |
| loop | tracking block in a 40 ns transient, then the averaged loop in AC | 40 ns and AC | about 35 s | 3 | `signoff sim signoff/cuari.toml loop --corner C --samples 0` |
| noise | DAC, frozen ramp and comparator, .noise | AC | a few seconds | 3 | `signoff sim signoff/cuari.toml noise --corner C --samples 0` |
| ontime | on-time generator, calibration logic and the tracking loop from typed initial conditions | 108 ns, several supply runs | about 10 minutes (tt, ss_cold) and 15 minutes (ff_hot) of wall time | 3 | the `signoff run` below |
| pi | whole circuit with the logic in d_cosim | 354 ns | about 59 CPU-minutes at tt, 46 at ss_cold and 66 at ff_hot (wall time of each run, one core each) | 3 | the `signoff run` below |
| walk | whole circuit with the logic in d_cosim | 334 ns | about 55 CPU-minutes at tt (wall time of the run, one core) | 1 | the `signoff run` below |

The run below is `.ci/run` on a clean clone of commit 8e71f22 with an empty HOME, on eight cores. The ramp bench costs about 305 CPU-minutes in CI, 27 runs of 400 ns at 8 to 15 CPU-minutes each, and pi about 171 CPU-minutes over its three corners, about 10 s of CPU a simulated ns. With the walk, loop, noise and on-time runs, CI needed roughly 570 CPU-minutes and took 6157 s (103 minutes) of wall time, ending SIGNOFF OPEN with exit 0. That is far more than its budget of 200 CPU-minutes, which is listed in `signoff/pending`, and on a machine with two cores it would not finish within CI's 120 minutes.

## Design benches outside sign-off

| Bench | Circuit | Simulated | CPU | Run |
|---|---|---|---|---|
| clock | four cml2cmos, qmux and DAC, ramp and comparator stand-ins | 61 ns | 834 s at tt | `signoff sim bench/blocks.toml clock --corner tt --samples 0` |
| comp | comparator with its bias | 10 ns | about 3 s | `signoff sim bench/blocks.toml comp --corner tt --samples 0` |

## Maximum time step

The benches give ngspice's transient a maximum step on purpose (`.tran 10p STOP 0 TMAX`), because `.tran 10p` alone also caps the step at 10 ps. On the ramp deck at tt, with an intermediate version of the two-capacitor core during design, a maximum step of 20 ps and one of 50 ps gave per-cycle slopes 0.016% apart at the same CPU time (471 s); that run is not repeated on this schematic, and the comparison against 10 ps ran on a circuit that did not work and is not kept. The ramp bench uses 20 ps, and pi and walk use 50 ps, which is not yet compared against a finer step on the whole circuit.

## Earlier records

| Bench | Circuit | Simulated | Time | Settings | Run |
|---|---|---|---|---|---|
| pi, tt | first whole circuit: 833 MOS, logic in d_cosim | 504 ns | did not finish in 90 min | gear, reltol = 1e-4 | `signoff sim`, beside other work |
| pi, tt | first whole circuit: 908 MOS, 72 rppd, 26 MIM, logic in d_cosim | 504 ns | 43 min | trapezoidal, reltol = 1e-3 | `signoff run`, eight runs sharing eight cores |
| ramp, tt | first core: 177 MOS | 500 ns | 18 min against 8 min | gear, reltol = 1e-4 against trapezoidal, reltol = 1e-3 | `signoff sim`, two runs side by side |
| walk, tt | first whole circuit, 908 MOS | 655 ns | 63 min | trapezoidal, reltol = 1e-3 | `signoff run`, after the pi runs |

On the first core's ramp bench the two settings gave the same swing within 0.1% (203.14 against 202.95 mV), so every bench runs with trapezoidal integration at reltol = 1e-3. The first full `signoff run` took 89 minutes on eight cores.
