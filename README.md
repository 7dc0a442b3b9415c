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

This is the third release. A calibration controller inside the macro now
holds the delay code with a dithered background loop, and a real-number model
takes its parameters from block simulations of the drawn cells at each corner
to give the flag rate and the SNDR that transistor runs are too slow for. The
comparator, flag latch and delay line are drawn in Magic and simulated from
their extracted layouts in every whole-circuit row, the SAR logic is a custom
transistor design of 398 devices, and the controller goes through the
OpenROAD flow on sky130hd. The datasheet is `doc/datasheet.rst`.

## Block diagram

```
 INP --> sample_switch --> TOPP --+--> comparator --OUTP,OUTN,RDY--> flag_latch --READY,LATE--+
                                  |        ^                             ^                     |
                              cdac (P)     | CLKC                        | CLKD                v
                                  |        +-------> delay_line ---------+                 sar_logic --> DOUT[5:0], DONE,
 INN --> sample_switch --> TOPN --+                        ^ VBN                           ^   |        FLAG, FLAG_EARLY
                              cdac (N)               bias_dac                          dither  |
                                  ^                        ^ delay code                    |   |
                                  +-------------------- DAC controls, TRACK ---------------|---+<-- CLK, PD, RST_N
                                                           |                               |
 LOAD, LOAD_CODE[5:0], CAL_EN --------------------> ostra_cal, clocked from DONE, reading DOUT, FLAG, FLAG_EARLY
 VREF --> vref_decap, CDAC drivers, bias_dac
```

The leaf cells are xschem schematics in `xschem/`. The core (`spice/ostra_core.spice`)
and the macro with its digital port buffers (`spice/ostra_adc.spice`) are
hand-written SPICE with estimated wire loads between the blocks. The
calibration controller `ostra_cal` is SystemVerilog in `rtl/`. In the
transistor benches it runs as Verilator code through ngspice's `d_cosim`,
clocked from DONE through a kit delay cell, with kit cells at its outputs. The
comparator, flag latch and delay line are also drawn by one Magic script each
in `layout/`, and `signoff/ostra.toml` simulates them from their layouts,
extracted with capacitance only. The wire loads between blocks stay, because
the core's top level is not drawn yet.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V, ground |
| VREF | analog in | 1.0 V reference, decoupled inside the macro |
| INP, INN | analog in | Input, 0.9 V common mode, 2 Vpp differential |
| CLK | in | Sampling clock, 40 MS/s. Samples on the falling edge. |
| PD | in | Power-down, active high. Gates CLK inside the macro. The first three CLK falling edges after release start no conversion, so that the delay bias settles first. |
| RST_N | in | Reset, active low. Forces the converter into tracking and sets the delay code to 46, with the LFSR at its seed. The converter samples on the first CLK falling edge after release. |
| CAL_EN | in | Calibration enable. When low, the delay code holds. |
| DITHER_EN | in | Dither enable. The dither bit comes from the controller's LFSR. |
| LOAD | in | Code load. While high, the delay code follows LOAD_CODE, and the controller's code register takes it at each rising edge of DONE. |
| LOAD_CODE[5:0] | in | Delay code to load, a higher code gives a longer delay |
| DOUT[5:0] | out | Code, offset binary, valid at DONE rising |
| DONE | out | End of conversion, high while tracking |
| FLAG | out | Flag of the last comparison |
| FLAG_EARLY | out | A flag on comparisons 1 to 4 in the last conversion |
| CODE[5:0] | out | Delay code read back |

## Results

Every figure below comes from the clean-clone CI run of commit 80ac066
(`bash .ci/run` with an empty HOME, `signoff run` on each configuration in
`signoff/`). The whole-circuit rows simulate the comparator, flag latch and
delay line from their extracted layouts (capacitance only), the other blocks
from their schematics and the calibration controller as Verilator code;
`signoff` labels such a figure "on the schematic" because not every cell is
drawn. The model rows run the real-number model with parameters from block
simulations of the same cells at the row's corner and temperature. The
`sar_sequence` rows run the SAR logic's schematic alone. The limits are the
specification's, or the project's own where the row says so. Rows that are
not met stand in `signoff/pending` with their figures.

| Row | Limit | Result | Bench and corners | On | Status |
|---|---|---|---|---|---|
| function_typical | 0 bad conversions | 0 of 16 | `function`, tt | transistors | met |
| function | 0 bad conversions | 0 of 16 at tt, ss and ff | `function`, tt, ss, ff | transistors | met |
| function_mismatch | 0 bad conversions | 0 of 16 in each of 5 samples | `function`, 5 mismatch samples at tt | transistors | met |
| code_error | 1 LSB | 1 LSB at tt, ss and ff | `code_error`, tt, ss, ff | transistors | met |
| window_edge_decisions (own) | 0 | 0 at tt, ss and ff | `code_error`, tt, ss, ff | transistors | met |
| conversion_time | 25 ns | 17.28 and 18.02 at tt, 24.49 and 23.89 at ss, 13.94 and 14.96 at ff (ns, -20 and 85 C); 0.51 ns of margin at ss and -20 C | `conversion`, every corner at -20 and 85 C | transistors | met |
| conversion_time_50msps (stretch) | 20 ns | 24.49 ns at ss, -20 C | `conversion` | transistors | missed, gates nothing |
| delay_step | 0.4 | 0.272 at -20 C, 0.285 at 85 C | `delay_step`, ff | transistors | met |
| wakeup | 200 ns | 107.5 ns at tt, 112.8 ns at ss, 105.3 ns at ff | `wakeup`, tt, ss, ff | transistors | met |
| wakeup_code_error (own) | 1 LSB | 0 LSB at tt, ss and ff | `wakeup`, tt, ss, ff | transistors | met |
| reset_code_error_high_supply (own) | 1 LSB | 1 LSB, 0 of 8 inputs bad | `reset_code`, ss at 1.9 V and -20 C | transistors | met |
| reset_code_error_low_supply (own) | 1 LSB | 1 LSB, 0 of 8 inputs bad | `reset_code`, ff at 1.7 V and -20 C | transistors | met |
| powerdown_current | 2 uA | 1.094 uA | `powerdown`, ff at 85 C | transistors | met |
| active_power | 0.8 mW | 0.402 mW over five conversions of a -1 dBFS sine | `power`, tt | transistors | met |
| flag_rate | 40 to 60% | 42.1 to 48.0% over the conversions whose input lies in the codes that the controller counts (4 to 59) | `model`, every corner at -20 and 85 C, from codes 0 and 63 | model | met |
| sndr | 32 dB | 33.96 to 34.68 dB, worst at ss and -20 C | `model`, every corner at -20 and 85 C, from codes 0 and 63 | model | met |
| sndr_mismatch | 32 dB | 33.73 to 34.38 dB | `model`, 5 mismatch samples at tt | model | met |
| sndr_stretch (stretch) | 34 dB | 33.96 dB at ss and -20 C from code 63, 34.00 dB from code 0 | `model` | model | missed at one corner, gates nothing |
| idle_code_steps (own) | 1 step | 0 at every corner and temperature | `model` | model | met |
| model_agreement | 1 LSB | 1 LSB, 19 of 64 codes 1 LSB apart, the rest equal | `agreement`, tt | transistors and model | met |
| logic_bench | 0 failures | 0 | `logic` | RTL | met |
| logic_reset | 0 unknown outputs | 0 | `logic` | RTL | met |
| flow_violations | 0 | 0 | `flow` | routed netlist | met |
| flow_setup_slow, flow_hold_slow | 0 ns | +0.183 and +0.688 ns | `flow`, ss at -40 C and 1.60 V | routed netlist | met |
| flow_setup_fast, flow_hold_fast | 0 ns | +0.941 and +0.234 ns | `flow`, ff at -40 C and 1.95 V | routed netlist | met |
| sar_logic_codes, _equal_controls, _complements, _reset, _power_down, _bias_order, _wake_up (own) | 0 | 0 each | `sar_sequence`, tt | schematic | met |
| sar_logic_transistors (own) | 400 | 398 | `sar_sequence`, tt | schematic | met |
| sar_logic_cycle (own) | 0.7 ns | 1.096 ns (a 1.476 ns cycle less the stand-in comparator's 0.38 ns) | `sar_sequence`, tt | schematic | missed |

Outside the rows, the same run gives a CLK-to-DONE time of 14.3 to 14.7 ns at
tt, 19.4 to 20.5 ns at ss and 11.8 to 12.4 ns at ff (`conversion`), and
tracking of 2.6 to 5.3 ns after the slowest inputs. The code searches chose
delay codes 39 to 43 at tt, 39 to 40 at ss and 40 to 47 at ff, and 40 to 49
in the mismatch samples, whose untrimmed offsets were +0.3125, +0.0625,
+1.8125, +0.5625 and -0.8125 LSB. The untrimmed offset of the corners is
within 0.0625 LSB. The model bench's converged window is 0.96 to 1.12 LSB.
The `reset_code` rows convert eight inputs near both full-scale ends at the
delay code that RST_N sets, 46, with LOAD and CAL_EN low, and judge them
after the offset found at that code.
The power rows include the kit cells at the controller's inputs and outputs
but not the controller's own logic, which runs as Verilator code and draws no
current. The agreement bench's transistor run found an offset of +0.0625 LSB and
delay code 43, and the model ran with the same code and the same dither bits
from the controller's LFSR.

The planted faults all fail their rows: crossed controls of the 16 LSB and 8
LSB bits on the P side fail `function_typical` (6 of 16 conversions bad), the flag latch's inputs
swapped in its symbol fail `flag_rate` through the model's block simulation
(55.0 to 100%, 11 of its 12 values outside the limit), and the calibration step
reversed fails `logic_bench` (21 failures).

### Drawn cells

Each drawn cell has a configuration of its own, whose bench simulates the
cell's extracted netlist (capacitance only) at the three corners. The figures
come from the same CI run.

| Cell | Configuration | DRC (Magic, KLayout) | LVS | Row, limit | Extracted tt, ss, ff | Verdict |
|---|---|---|---|---|---|---|
| comparator | `signoff/comparator.toml` | clean | match | `comparator_decision`, at most 608 ps | 399, 566, 307 ps | PASS |
| flag_latch | `signoff/flag_latch.toml` | clean | match | `flag_latch_grant`, at most 607 ps | 378, 498, 309 ps | PASS |
| delay_line | `signoff/delay_line.toml` | clean | match | `delay_line_delay`, 224 to 589 ps | 351, 494, 275 ps | PASS |

A crossed gate in the comparator layout, planted as a patch on a copy, fails
its LVS. The drawn flag latch is about 1.6 times slower than its schematic,
and the comparator and the delay line 1.2 to 1.3 times, from wiring
capacitance. The comparator and the delay line are drawn alike, with shared
diffusion, because the delay line is a replica that must track the
comparator. The delay line's latch pairs are interdigitated, but its unequal
input pair is not (see `signoff/pending`). Images of the three layouts are
in `doc/`.

## Offset and delay code searches

Every whole-circuit bench except `powerdown` first finds the converter's
offset and delay code on the converter itself, with `bench/lib/searches.inc`.
Each trial converts once from reset, with the input set by the search, PD
and dither held off, and the trial's delay code loaded through LOAD and
LOAD_CODE, which every transistor bench holds high. It stops about 0.6 ns
after the DONE that registers what it reads.

| Search | Reads at DONE | Trials | Conversions | Prints |
|---|---|---|---|---|
| Offset | DOUT, whether the code is 32 or above | Bisection from -8 to +8 LSB down to 0.125 LSB, at delay code 63 | 7 | `offset_lsb` |
| Delay code | FLAG and FLAG_EARLY, at residues of +1 and -1 LSB about the threshold between codes 37 and 38 after offset removal | One bit of the 6-bit code a trial, from the top | 6 to 12 | `window_code` |

A flag at either residue means that the window is still wider than 1 LSB, so
the trial bit stays set, because a higher code gives a longer delay and a
narrower window. Each of the two inputs also puts comparison 3 or 4 at a
residue of 1 LSB, and a flag there would move the last residue, so FLAG_EARLY
counts as a flag too. The residue of +1 LSB is converted first, and the second
conversion is skipped when it is flagged. The offset is found first, at the
narrowest window, because the code search counts its residues from the
offset, while the offset read at DONE holds for any window below 2 LSB.
A bracket that never saw both sides, a code search that ends at code 0 or 63,
or a trial whose DONE, code, FLAG or FLAG_EARLY is missing fails the bench.
The bench then applies the code, and `function`, `wakeup` and `conversion`
also remove the offset from their inputs. Both searches print each trial as
they go. In the CI run the two searches took 15 to 19 conversions in each run
of `function`.

## Calibration controller and model

`rtl/ostra_cal.sv` counts the flagged last decisions of each window of
conversions and steps the delay code up when more than half were flagged and
down when fewer were, between 0 and 63. A flagged last decision counts twice
when FLAG_EARLY is set. Conversions whose bits 5 to 2 are all 0 or all 1 are
not counted, and a window in which those bits took fewer than eight values
does not step. A window holds 64 conversions until the step has turned three
times, then 512. The controller is clocked from DONE delayed by a kit delay
cell, so the code and the dither bit change only while the converter tracks,
and its 16-bit LFSR gives the dither bit. `make logic` runs its
self-checking bench around the model and its reset test in Icarus, and
`make flow` takes it through the stock OpenROAD flow on sky130hd at the slow
and fast corners with a 5% derate (`doc/ostra_cal_layout.png`).

`model/ostra_adc_model.sv` converts in real numbers. It samples with the
gain and the dither, decides each comparison after the comparator's decision
time tau_reg ln(V_swing/|r|) + t_fixed, flags it when that time exceeds the
delay of the code plus the flag latch's offset, and applies the decision
rule of the SAR logic, with a timing noise for each conversion estimated from
`.noise`. `model/extract.py` takes its parameters from block simulations of
the comparator, delay line, flag latch, bias DAC, sampling switch and CDAC
at the corner and temperature of the run, with the drawn cells extracted.
The `model` bench converts a -1 dBFS tone with dither on from codes 0 and 63
and prints the converged flag rate, SNDR and window, and the `agreement`
bench compares the model with the transistors on a 64-sample sine at tt.
`make model-sweeps` runs the longer records on the model (see the datasheet).

## Getting started

You need the tools of the chip machine (ngspice, xschem, Magic, Netgen,
KLayout, Icarus Verilog, Verilator with g++, Yosys, OpenROAD with its flow
under `/opt/orfs/flow`, and the sky130A kit under `$PDK_ROOT`) and the
`signoff` command,
which is the project's sign-off tool and must be installed on the machine.
Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`.

To set up and convert a sine at the typical corner (the five conversions of
the power bench after the searches), run

    python3 -m pip install numpy pytest matplotlib && make sine

It shows the run log while the bench runs, with each search trial and each
conversion's input and code, and prints the figures when the run ends.

To draw the laid-out cells into `build/gds/`, run `make layout`. Each cell
has its own configuration in `signoff/`, for example
`signoff run signoff/flag_latch.toml`, which checks its DRC and LVS and
simulates its extracted netlist in its bench at every corner.

To run the tests, the measurement-code tests and then `signoff run` on every
configuration in `signoff/`, run

    make check

`bash .ci/run` does the same on a new machine and reports the wall time and
the CPU time.

## Simulation cost

The macro holds 908 transistors as simulated: 398 in the SAR logic, 278 in
the analog blocks of the core and 232 in the kit cells of the port buffers,
the controller's clock delay and its output multiplexers. The controller
itself runs as Verilator code and adds no transistor. On the schematic the
analog blocks hold 234. The drawn comparator, flag latch and delay line split
their devices into fingers and add dummies, so their extracted netlists hold
63, 28 and 34 transistors, with 103, 105 and 73 wiring capacitors. `make cost`
converts +0.5 LSB once at tt in a 29 ns transient and prints ngspice's
resource report. With the three cells extracted and the controller
through d_cosim, at commit 072dad9 (before the bias DAC's supply switch
added one transistor) with one other simulation on this 8-core machine, that
conversion took 21.7 s of analysis (3,590 Newton iterations at
773 time points, 14.5 s of it in device evaluation), and the run spent 3.8 s
loading, expanding and parsing the netlist. Without the controller the same
conversion took 3,466 to 3,509 iterations. The first release took about 72 to 113 s of
analysis for one conversion. On the day of the CI run of commit 80ac066,
`make cost` at that commit and at commit cc54993, whose bias DAC took VBN
from VREF alone, ran side by side and took 36.7 and 31.7 s of analysis with
3,559 and 3,590 iterations, so the new bias DAC leaves the work of a
conversion as it was, while the machine ran about 1.5 times slower than for
the figure above.

The plan counts CI as the runs of each bench times the conversions of each
run, searches included, times the seconds of one conversion, plus one netlist
expansion a run.

| Bench | Runs | Conversions a run | Conversions |
|---|---|---|---|
| `function` | 9 (3 corners, 5 samples, 1 fault rerun) | 32 (16 of searches, 16 of staircase) | 288 |
| `code_error` | 3 | 60 (16, 24 bisection trials of the signs, 20 window-edge trials that end after comparison 2 and count as 10, 4 conversions at the window edges, 6 of ramps) | 180 |
| `agreement` | 1 | 77 (13 of searches, whose trials end after DONE, and 64 of the sine) | 77 |
| `wakeup` | 3 | 25 (16, 8 and the power-down phases) | 75 |
| `conversion` | 6 (3 corners at 2 temperatures) | 22 (16 and 6) | 132 |
| `power` | 1 | 21 (16 and 5) | 21 |
| `powerdown` | 1 | 3 | 3 |
| `reset_code` | 2 (ss with 1.9 V and ff with 1.7 V, -20 C) | 15 (7 of the offset search and 8 inputs) | 30 |
| In all | 26 | | 806 |

At 21.7 s a conversion and 3.8 s a run, the table counts about 293 CPU
minutes. The `reset_code` runs convert slower than the count, about 33 s a
conversion (500 s a run by ngspice's `rusage all` outside CI), because their
long first tracking phase and the crossed corners take more time points.
The `model` bench adds 17 runs (every corner at two temperatures,
five mismatch samples and six fault reruns) of about one CPU minute each,
almost all of it in the block simulations, and `flow` about six minutes on
one core. The block benches (`delay_step`, `sar_sequence`, `logic`) and the three
drawn cells add a few minutes more, about 325 CPU minutes in all by the count.
The clean-clone CI run of commit 80ac066 took 103 minutes of wall time on 8
cores (6,167 s), against the aim of 45, and 554 CPU minutes in all, far
above the count. Two to three other simulations of the same session shared
the machine for about 30 of those minutes. Its longest runs were those of
`code_error`, 42 to 44 minutes, and `agreement`, 37 minutes, in which one
trial of the code search took about 30 (see the design notes). `signoff`
starts the runs in the order of the rows, so `agreement` started 46 minutes
in, and the fault reruns, which follow the rows, added 18 minutes. The CI run
of commit 072dad9 had taken 64 minutes and 331 CPU minutes. By the count, a
machine with 2 cores needs far more than CI's limit of 120 minutes. That has
not been run. Both stand in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells, a schematic and a symbol each |
| `layout/` | Magic scripts that draw the comparator, the flag latch and the delay line, one a cell |
| `spice/` | `ostra_core` and `ostra_adc` |
| `bench/` | ngspice decks, one a bench, and the fixture and the searches that they include |
| `scripts/` | Measurement code that the benches call, and the datasheet plots |
| `rtl/` | The calibration controller and its d_cosim interface |
| `tb/` | The controller's logic bench and the model's bench |
| `model/` | The real-number model, its parameter extraction and its generated parameter files |
| `flow/` | The OpenROAD flow configuration and script of the controller |
| `tests/` | Tests of the measurement code, and the planted faults |
| `signoff/` | The configurations, the copy of the locked limits and the pending list |
| `doc/` | Datasheet, design review, design notes, plots and layout images |
