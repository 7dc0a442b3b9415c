# OSTRA

OSTRA is a 6-bit asynchronous SAR ADC hard macro on SKY130 for the I and Q
baseband of a low-IF receiver at 40 MS/s. It runs from 1.7 to 1.9 V over
-20 to 85 C, takes a 1.0 V reference and a 0.9 V input common mode, and
spans 2 Vpp differential.

Five comparisons against a top-plate sampled capacitor DAC give the first five
bits. The sixth bit comes from the comparator's decision time. A flag latch
decides whether the comparator's ready signal or a tunable delayed clock came
first, so a late decision marks a residue within about 1 LSB of the threshold.
On the last comparison the flag and the sign split the residue into four
codes. On any comparison the flag ends the cycle with a defined decision, so a
metastable comparator can neither stall the loop nor leave the DAC half
switched, and no sparkle code appears.

This is the first release. Every block is a first-cut transistor design
simulated from its schematic at the typical corner. Nothing is drawn yet, and
the calibration controller, the real-number model and the datasheet come in
later releases.

## Block diagram

```
 INP --> sample_switch --> TOPP --+--> comparator --OUTP,OUTN,RDY--> flag_latch --READY,LATE--+
                                  |        ^                             ^                     |
                              cdac (P)     | CLKC                        | CLKD                v
                                  |        +-------> delay_line ---------+                 sar_logic --> DOUT[5:0], DONE,
 INN --> sample_switch --> TOPN --+                        ^ VBN                               |        FLAG, FLAG_EARLY
                              cdac (N)               bias_dac <-- DELAY_CODE[5:0]             |
                                  ^                                                            |
                                  +-------------------- DAC controls, TRACK ------------------+<-- CLK, PD, RST_N
 VREF --> vref_decap, CDAC drivers, bias_dac
```

The leaf cells are xschem schematics in `xschem/`. The core (`spice/ostra_core.spice`)
and the macro with its digital port buffers (`spice/ostra_adc.spice`) are
hand-written SPICE with estimated wire loads.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V, ground |
| VREF | analog in | 1.0 V reference, decoupled inside the macro |
| INP, INN | analog in | Input, 0.9 V common mode, 2 Vpp differential |
| CLK | in | Sampling clock, 40 MS/s. Samples on the falling edge. |
| PD | in | Power-down, active high. Gates CLK inside the macro. |
| RST_N | in | Reset, active low. Forces the converter into tracking. |
| CAL_EN | in | Calibration enable, buffered but not used in this release |
| DITHER_EN | in | Dither enable |
| DITHER | in | Dither bit, applied at the next sampling edge (driven by the controller in a later release) |
| DELAY_CODE[5:0] | in | Delay code, a higher code gives a longer delay (driven by the controller in a later release) |
| DOUT[5:0] | out | Code, offset binary, valid at DONE rising |
| DONE | out | End of conversion, high while tracking |
| FLAG | out | Flag of the last comparison |
| FLAG_EARLY | out | A flag on comparisons 1 to 4 in the last conversion |
| CODE[5:0] | out | Delay code read back |

## Results

Every figure below comes from the schematic netlists (nothing is drawn or
extracted yet) in the CI run of commit 88f5286, `signoff run
signoff/ostra.toml`, unless the row says otherwise. To fit CI's time, the
`conversion`, `code_error` and `wakeup` benches were shortened after that run
(six conversions instead of eight, fewer ramp points and window-edge halvings,
five conversions after each wake-up instead of six), so the next CI run can
move their figures slightly. The limits are the
specification's. Rows that are not met stand in `signoff/pending` with their
figures.

| Row | Limit | Result | Bench and corners | Status |
|---|---|---|---|---|
| function_typical | 0 bad conversions | 1 of 12 bad | `function`, tt | missed |
| function | 0 bad conversions | 1 at tt, 0 at ss, 3 at ff | `function`, tt, ss, ff | missed |
| function_mismatch | 0 bad conversions | 5, 7, 3 and 3 of 12 bad in samples 1 to 4, no delay code found in sample 5 | `function`, 5 mismatch samples at tt | missed |
| code_error | 1 LSB | 1 LSB at ss over 45 conversions, 1 LSB over the bisection conversions at tt and the 29 done at ff; the rest had not run when this table was written | `code_error`, tt, ss, ff | pending |
| conversion_time | 25 ns | 16.9 and 17.4 at tt, 24.2 and 23.5 at ss, 13.2 and 14.1 at ff (ns, -20 and 85 C) | `conversion`, every corner at -20 and 85 C | met |
| conversion_time_50msps (stretch) | 20 ns | 24.2 ns at ss | `conversion` | missed, gates nothing |
| delay_step | 0.4 | 0.157 at -20 C, 0.138 at 85 C, from `signoff sim` of the same netlists outside CI | `delay_step`, ff | met |
| wakeup | 200 ns | not finished when this table was written | `wakeup`, tt, ss, ff | pending |
| powerdown_current | 2 uA | 1.01 uA, from `signoff sim` of the same netlists outside CI | `powerdown`, ff at 85 C | met |
| active_power | 0.8 mW | not finished when this table was written | `power`, tt | pending |
| flag_rate, sndr, sndr_mismatch, model_agreement | | not built | model, later release | pending |
| logic_bench, logic_reset, flow rows | | not built | controller, later release | pending |

Outside the rows, the same CI run gives a CLK-to-DONE time of 14.8 to 15.1 ns
at tt, 19.6 to 19.7 ns at ss and 11.4 to 12.3 ns at ff (`conversion`), and an
untrimmed offset of -0.06 LSB at tt (`function`). The bisection of the
window edge of comparison 1 in `code_error` puts that edge between 1.19 and 1.22 LSB at tt
and 1.24 LSB at ss. A run of `powerdown` at tt,
outside CI, gave 0.011 uA, and `delay_step` at tt, 27 C, gave 0.132. The
planted fault, crossed controls of the 16 LSB and 8 LSB bits, is aimed at
`function_typical`, which already misses without it, so the fault check stays
open in `signoff/pending` until that row is met.

## Getting started

You need the tools of the chip machine (ngspice, xschem and the sky130A kit
under `$PDK_ROOT`) and the `signoff` command, which is the project's sign-off
tool and must be installed on the machine. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`.

To set up and convert a sine at the typical corner (the 16 conversions of the
power bench, with the delay code found by the replica search), run

    python3 -m pip install numpy pytest && make sine

To run the tests, the measurement-code tests and then `signoff run` on every
configuration in `signoff/`, run

    make check

`bash .ci/run` does the same on a new machine and reports the wall time.

## Simulation cost

One conversion of the whole circuit at tt costs about 117 s of CPU, against
the 15 s that the plan allowed. That was measured with `/usr/bin/time` on one
29 ns transient of the conversion bench's netlist with a 50 ps largest step,
netlist parsing included, on this 8-core machine while CI ran. The deck holds
about 1,800 transistors, 1,260 of them in the SAR logic, and the kit's
transistor model gives each about five internal nodes (9,526 circuit
equations). The CI run of commit 88f5286, `bash .ci/run` on a
clean clone with an empty HOME, had run for 75 minutes of wall time on 8 cores
when this README was written, and its longest bench (`code_error` at ff) was
heading for about 110 minutes, roughly 800 CPU minutes against the 150 CPU
minutes that the plan allowed. The `conversion`, `code_error` and `wakeup`
benches were then shortened to bring a run near 90 minutes, and that shorter
set has not yet run whole. Both misses stand in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells, a schematic and a symbol each |
| `spice/` | `ostra_core`, `ostra_adc` and the window replica of the benches |
| `bench/` | ngspice decks, one a bench, and the fixture and searches they include |
| `scripts/` | Measurement code that the benches call |
| `tests/` | Tests of the measurement code, and the planted faults |
| `signoff/` | The configuration, the copy of the locked limits and the pending list |
| `doc/` | Design review and design notes |
