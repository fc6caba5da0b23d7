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

The datasheet is `doc/datasheet.md`. Failures met while designing are kept in `doc/design_notes.md`, and the review of the plan in `doc/design_review.rst`.

## Results

Every figure below is from the schematic (no block is drawn yet) and names the run that made it. Rows of the specification that are not met, and parts not built yet, are listed in `signoff/pending`.

RESULTS_TABLE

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
