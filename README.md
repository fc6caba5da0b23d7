# Cuari

Cuari is a 7-bit, 1.0 GHz phase interpolator for the receive lanes of a SerDes, on IHP SG13G2 with sg13_lv devices (VDD 1.08 to 1.32 V, -20 to 100 C). It turns four quadrature clocks into one clock whose phase the CDR sets in 128 steps of 7.8125 ps. The two top code bits pick a quadrant, whose clock phase starts a falling ramp, and a comparator fires when the ramp crosses a threshold that the five low bits pick from a resistor string. The ramp's slope and swing are held constant over process, supply and temperature by switched-capacitor ramp-rate tracking against the same 1.00 V reference as the string, so one quadrant of ramp always spans the 32 taps. A divider, a calibrated half-period delay and an XOR restore a 50% duty cycle, and a small successive-approximation loop in SystemVerilog trims that delay after reset.

```
 CKI+- CKQ+- --> 4x cml2cmos --> ck0 ck90 ck180 ck270 --> qmux --> start_a --> ramp A (C_A, sink A) --> ramp_a --> comp A --> cmp_a --+
                      |                                   |  ^  --> start_b --> ramp B (C_B, sink B) --> ramp_b --> comp B --> cmp_b --+
                      v ck0                               |  |                     ^ nbias, ncasc            ^ vdac_a, vdac_b          |
                    track: /8 SC clock, /4 lclk           |  +-- gated edge of each channel (cmp AND own start) <--------------------+
                      I = C_BIAS * V_FB * f/8 ------------|--------------------------+                       |
                      idelay ----------+                  +--> tap_a, tap_b --> dac: one string, two trees --+
                                       |                       CODE[6:0]: H (target quadrant), tap registers, quadrant register
                                       +-----> ontime: /2 (q, qb), trimmed delay, XNOR --> OUT      cmpgated (A or B) --> ontime
                                                 ^ trim, half, cal | pd
                                                 +---- sar_cal <---+
```

The ramp has two channels, A and B, which take turns: cycle n ramps on one and cycle n+1 on the other. Each channel has its own 300 fF capacitor, its own cascoded sink steered against the RAMPB dummy, its own reset from a local reservoir and VREF, its own comparator, whose input sits on the capacitor, and its own tree of the DAC, so nothing is handed from one channel to the other. A channel's comparator rising while its own start is high is that cycle's edge; it clears that start, and the two channels' gated edges are ORed into `cmpgated`. CODE passes a pipeline with a latency of two output cycles: the running channel's tap register and the holding register take CODE at its gated edge, and the quadrant register takes the holding register a fixed time after the next ramp's phase edge, so ramp k + 2 runs on the same channel as ramp k with the tap and quadrant of one CODE sample.

The datasheet is `doc/datasheet.md`. Failures met while designing are kept in `doc/design_notes.md`, the review of the plan in `doc/design_review.rst`, and the cost of each bench in `doc/benchmarks.md`.

## Results

Every figure below is from the schematic (no block is drawn yet) and names the run that made it. No figure comes from an extracted layout or from the real-number model, which is not built yet. Rows of the specification that are not met, and parts not built yet, are listed in `signoff/pending`, which CI prints.

Both ramp channels run one ramp a cycle from power-up at every corner, the tracking loop settles within 190 ns, and the swing holds at every corner with mismatch. The whole circuit does not yet step its codes correctly. Its DNL and function rows fail at every corner, and its power at tt is over the limit (see the datasheet's known limitations). pi and the walk themselves print no figure, because they stop at their loop check.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| Ramp swing, nominal and 8 mismatch samples | 170 to 230 mV | 197.2 to 203.3 mV | 182.7 to 189.9 mV | 208.9 to 215.7 mV | ramp | met |
| Start-up, supply to slope within 1% | ≤ 1000 ns | 143.4 to 187.4 ns | 141.4 to 176.4 ns | 160.4 to 171.4 ns | ramp | met |
| Tracking-loop phase margin | ≥ 55° | 75.6° | 86.8° | 70.4° | loop | met |
| Random jitter (stretch), estimate from .noise | ≤ 0.8 ps | 0.63 ps | 0.64 ps | 0.65 ps | noise | within the stretch limit |
| Duty after calibration, on-time bench | 47 to 53% | 53.0% (code 21) | 55.5% (code 0) | 50.5% (code 25) | ontime | open at ss_cold |
| DNL and function on the whole circuit | see `signoff/cuari.limits.toml` | fails | fails | fails | pi, walk | open |
| Duty on the whole circuit | 47 to 53% | no figure | no figure | no figure | pi | open |
| Power on the whole circuit | ≤ 3.0 mW at tt | fails | | | pi | open |

Conditions: tt is 1.2 V and 27 C, ss_cold 1.08 V and -20 C, ff_hot 1.32 V and 100 C. Every figure is from the `signoff run` of `.ci/run` on a clean clone of commit fefc383, with 8 fixed-seed mismatch samples at each corner for the ramp bench. The whole-circuit benches printed no figure in that run, so each "fails" is read from pi's record of it with the loop check set aside (tt and ff_hot) or, at ss_cold, from other runs of the whole circuit with CODE from a CDR model clocked by OUT, as the datasheet's results and known limitations say.

The figures read from pi's own record with its loop check set aside, which are not sign-off figures, are in the datasheet's results.

## Using it

The project needs the sign-off command `signoff`, ngspice 45 with XSPICE and d_cosim, Verilator, Tcl 8.6 and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff` means signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make sim` | builds the co-simulated calibration logic and runs the whole circuit at the typical corner, printing its figures |
| `make check` | runs the unit tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make BENCH` | runs one bench of the sign-off configuration (`pi`, `walk`, `ramp`, `loop`, `noise`, `ontime`) at `CORNER` (default tt) |
| `make clock`, `make comp`, `make channel`, `make delayline` | runs a design bench of the multiplexer and DAC, the comparator, one ramp channel or the delay line (`bench/blocks.toml`, outside sign-off) |
| `make comp_offset` | runs the comparator's offset bench with 20 fixed-seed mismatch samples at tt |
| `make timing` | runs the whole circuit through codes 0 and 31 and a boundary in both directions at `CORNER`, and prints the cycle-timing figures |

CI (`.ci/run`) installs what it needs, builds from source and runs `make check`.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block: `cml2cmos`, `qmux`, `dac`, `opamp`, `track`, `ramp` (both channels), `comp` (used twice), `ontime`, the core (`core`), the co-simulation wrapper of the logic (`sar_cal`) and the top level (`cuari`) |
| `rtl/` | the calibration logic `sar_cal` and its co-simulation wrapper |
| `bench/` | ngspice decks, the Tcl drivers of the command benches, and the design benches' configuration |
| `scripts/` | Tcl procedures that turn waveforms into figures |
| `tests/` | unit tests of those procedures (`tclsh tests/all.tcl`), with their cases in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
