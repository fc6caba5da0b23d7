# Benchmark record

Simulation time is what limits the whole-circuit benches, so the cost of each is recorded here. These are records of runs, not timed tests.

| Bench | Circuit | Simulated | Time | Settings | Run |
|---|---|---|---|---|---|
| pi, tt | first whole circuit: 833 MOS, logic in d_cosim | 504 ns | did not finish in 90 min | gear, reltol = 1e-4 | `signoff sim`, beside other work |
| pi, tt | whole circuit: 908 MOS, 72 rppd, 26 MIM, logic in d_cosim | 504 ns | 43 min | trapezoidal, reltol = 1e-3 | `signoff run`, eight runs sharing eight cores |
| ramp, tt | first core: 177 MOS | 500 ns | 18 min against 8 min | gear, reltol = 1e-4 against trapezoidal, reltol = 1e-3 | `signoff sim`, two runs side by side |
| walk, tt | whole circuit, 908 MOS | 655 ns | 63 min | trapezoidal, reltol = 1e-3 | `signoff run`, after the pi runs |
| ramp, every sample | core: 162 MOS, 17 rppd, 22 MIM | 400 ns | about 6 min | trapezoidal, reltol = 1e-3 | `signoff run`, eight runs sharing eight cores |

On the ramp bench the two settings gave the same swing within 0.1% (203.14 against 202.95 mV) and the same comparator delay within 0.1 ps, so every bench runs with trapezoidal integration at reltol = 1e-3. The whole circuit costs about 5 s of CPU for each simulated ns at tt. The walk is the longest run of CI, and the whole `signoff run` took 89 minutes on eight cores.
