# Cuari

Cuari is a 7-bit, 1.0 GHz phase interpolator for the receive lanes of a SerDes, on IHP SG13G2 with sg13_lv devices (VDD 1.08 to 1.32 V, -20 to 100 C). It turns four quadrature clocks into one clock whose phase the CDR sets in 128 steps of 7.8125 ps. The two top code bits pick a quadrant, whose clock phase starts a falling ramp; a comparator fires when the ramp crosses a threshold that the five low bits pick from a resistor string. The ramp's slope and swing are held constant over process, supply and temperature by switched-capacitor ramp-rate tracking against the same 1.00 V reference as the string, so one quadrant of ramp always spans the 32 taps. A divider, a calibrated half-period delay and an XOR restore a 50% duty cycle, and a small successive-approximation loop in SystemVerilog trims that delay after reset.

```
 CKI+- CKQ+- --> 4x cml2cmos --> ck0 ck90 ck180 ck270 --> qmux --> cksel --> ramp --> RAMP --> comp --> cmpout
                      |                                   ^  |                ^ nbias        ^ VDAC      |
                      v ck0                               |  v dac[4:0]       |              |           v
                    track: /8 SC clock, /4 lclk  ---------|--+-> dac (VREF string) ----------+       cmpgated
                      I = C_BIAS * V_FB * f/8             |                                           |
                                                   CODE[6:0], taken on the comparator edge            v
                                                                                  ontime: /2, trimmed delay, XOR --> OUT
                                                                                     ^ trim, half, cal    | pd
                                                                                     +---- sar_cal <------+
```

The datasheet is `doc/datasheet.md`. Failures met while designing are kept in `doc/design_notes.md`, the review of the plan in `doc/design_review.rst`, and the cost of each bench in `doc/benchmarks.md`.

## Results

Every figure below is from the schematic (no block is drawn yet) and names the run that made it. Rows of the specification that are not met, and parts not built yet, are listed in `signoff/pending`.

All figures come from one `signoff run signoff/cuari.toml` of the first-cut schematic, with its benches at tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C) and ff_hot (1.32 V, 100 C).

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| Ramp swing, 8 mismatch samples a corner | 170 to 230 mV | 194.97 to 203.24 mV | 191.01 to 199.13 mV | 201.94 to 210.69 mV | ramp | met |
| Start-up, supply to slope within 1% | ≤ 1000 ns | 171.2 ns | 302.2 ns | 182.2 ns | ramp | met |
| Tracking-loop phase margin | ≥ 55° | 70.0° | 72.9° | 65.4° | loop | met |
| Random jitter (stretch), estimate from .noise | ≤ 0.8 ps | 0.42 ps | 0.37 ps | 0.52 ps | noise | within the stretch limit |
| Duty at 1.32 V after calibration at 1.20 V | 47 to 53% | 52.2% | no value (edges lost) | 33.1% | ontime | missed at ss_cold and ff_hot |
| Duty at 1.32 V after calibration at 1.08 V | 47 to 53% | 49.2% | no value | 33.0% | ontime | missed at ss_cold and ff_hot |
| DNL at the 16 codes, duty, power, function | see `signoff/cuari.limits.toml` | no value | no value | no value | pi | OUT does not run at 1 GHz |
| Function, 128-code walk | 0 bad steps | no value (stops at code 92) | | | walk | OUT does not run at 1 GHz |

Block figures from the same run (ramp bench, nominal sample):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| t1, cksel rising to RAMP at 0.952·VREF | 147.1 ps | 171.8 ps | 138.7 ps |
| comparator delay at the threshold | 239.6 ps | 313.3 ps | 185.7 ps |
| RAMP reset to within 1 mV | 204.4 ps | 278.0 ps | 168.6 ps |
| core current from VDD | 1212 µA | 1108 µA | 1316 µA |
| core current from VREF | 466 µA | 471 µA | 459 µA |
| calibration time, ontime bench | 30.4 cycles | 30.4 cycles | 30.4 cycles |

## Using it

The project needs the sign-off command `signoff`, ngspice 45 with XSPICE and d_cosim, Verilator, Tcl 8.6 and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff` means signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make sim` | builds the co-simulated calibration logic and runs the whole circuit at the typical corner, printing its figures |
| `make check` | runs the unit tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make BENCH` | runs one bench (`pi`, `walk`, `ramp`, `loop`, `noise`, `clock`, `ontime`, `comp`) at `CORNER` (default tt) |

CI (`.ci/run`) installs what it needs, builds from source and runs `make check`.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block: `cml2cmos`, `qmux`, `dac`, `opamp`, `track`, `ramp`, `comp`, `ontime`, the core (`core`), the co-simulation wrapper of the logic (`sar_cal`) and the top level (`cuari`) |
| `rtl/` | the calibration logic `sar_cal` and its co-simulation wrapper |
| `bench/` | ngspice decks and the Tcl drivers of the whole-circuit benches |
| `scripts/` | Tcl procedures that turn waveforms into figures |
| `tests/` | unit tests of those procedures (`tclsh tests/all.tcl`), with their cases in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
