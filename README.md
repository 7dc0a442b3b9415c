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
simulated from its schematic at every corner. Nothing is drawn yet, and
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
| PD | in | Power-down, active high. Gates CLK inside the macro. The first three CLK falling edges after release start no conversion, so that the delay bias settles first. |
| RST_N | in | Reset, active low. Forces the converter into tracking. The converter samples on the first CLK falling edge after release. |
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
extracted yet) in the clean-clone CI run of commit d0dde54, `bash .ci/run`
with `signoff run signoff/ostra.toml`, unless the row says otherwise. The
limits are the specification's. Rows that are not met stand in
`signoff/pending` with their figures.

| Row | Limit | Result | Bench and corners | Status |
|---|---|---|---|---|
| function_typical | 0 bad conversions | 0 of 8 bad | `function`, tt | met |
| function | 0 bad conversions | 0 at tt, 0 at ss, 1 of 8 at ff, where +29.875 LSB gives code 63 for 61 through the sampling switch's gain error | `function`, tt, ss, ff | missed |
| function_mismatch | 0 bad conversions | 2, 3 and 3 of 8 bad in samples 1, 3 and 4; no staircase in sample 2, whose offset search put the sign of comparison 1 beyond +2 LSB, nor in sample 5, whose delay code search ended at code 63 | `function`, 5 mismatch samples at tt | missed |
| code_error | 1 LSB | 1 LSB at tt, ss and ff, over 31 conversions each | `code_error`, tt, ss, ff | met |
| conversion_time | 25 ns | 16.24 and 16.87 at tt, 24.10 and 23.37 at ss, 12.66 and 13.45 at ff (ns, -20 and 85 C) | `conversion`, every corner at -20 and 85 C | met |
| conversion_time_50msps (stretch) | 20 ns | 24.10 ns at ss, -20 C | `conversion` | missed, gates nothing |
| delay_step | 0.4 | 0.157 at -20 C, 0.138 at 85 C | `delay_step`, ff | met |
| wakeup | 200 ns | 65.6 ns at tt, 70.6 ns at ss, 62.9 ns at ff, the worst of three releases at different CLK phases | `wakeup`, tt, ss, ff | met |
| powerdown_current | 2 uA | 1.02 uA | `powerdown`, ff at 85 C | met |
| active_power | 0.8 mW | 0.391 mW (198 uA from VDD, 34.8 uA from VREF) over four conversions of a -1 dBFS sine | `power`, tt | met |
| flag_rate, sndr, sndr_mismatch, model_agreement | | not built | model, later release | pending |
| logic_bench, logic_reset, flow rows | | not built | controller, later release | pending |

Outside the rows, the same run gives a CLK-to-DONE time of 14.4 to 14.8 ns
at tt, 19.5 to 19.6 ns at ss and 11.2 to 11.8 ns at ff (`conversion`), and an
untrimmed offset of -0.001 LSB at every corner (`code_error`). The sign of
comparison 2 lies 0.37 LSB above its nominal place at tt, 0.17 LSB at ss and
0.54 LSB at ff, from the gain error of the sampling switch. In that run the
delay code of the `function` bench still came from a replica of the
comparator, flag latch, delay line and bias DAC, which chose code 47 at tt,
40 at ss and 48 at ff. The `function` bench's inputs an eighth of an LSB
either side of the nominal transitions into codes 1 and 62 do not bracket the first and last transitions at any corner,
because the sampling switch's gain error moves them, so the bench prints a
note instead of those two figures. After PD is released, the first one or
two conversions give wrong codes while the delay bias settles, one of them
29 LSB off at ff, and every conversion from 71 ns after the release on is
right (`wakeup`).

The planted fault, crossed controls of the 16 LSB and 8 LSB bits on the P side, makes `function_typical` fail with 5 of 8 conversions bad.

## Offset and delay code searches

Every whole-circuit bench except `powerdown` first finds the converter's
offset and delay code on the converter itself, with `bench/lib/searches.inc`.
Each trial converts once from reset, with the input set by the search and PD
and dither held off, and stops about 0.6 ns after the DONE that registers
what it reads.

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
or a trial whose DONE, code or FLAG is missing fails the bench. The bench then
applies the code, and `function` and `wakeup` also remove the offset from
their inputs. Both searches print each trial as they go.

In a `signoff sim` run of `function` at tt on the schematic, the searches
found an offset of -0.0625 LSB and delay code 44 in 7 and 9 conversions, and
all 8 conversions of the staircase, the exact codes included, were right. The
`power`, `wakeup` and `code_error` benches at tt found the same offset and
code, in 7 and 9 or 10 conversions. With that code, `code_error` gave a
largest code error of 1 LSB over 30 conversions and `wakeup` gave 65.6 ns,
and `power` gave 0.391 mW with no bad conversion.

## Getting started

You need the tools of the chip machine (ngspice, xschem and the sky130A kit
under `$PDK_ROOT`) and the `signoff` command, which is the project's sign-off
tool and must be installed on the machine. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`.

To set up and convert a sine at the typical corner (the five conversions of
the power bench after the searches), run

    python3 -m pip install numpy pytest && make sine

It shows the run log while the bench runs, with each search trial and each
conversion's input and code, and prints the figures when the run ends.

To draw the laid-out cells into `build/gds/`, run `make layout`. Each cell
has its own configuration in `signoff/`, for example
`signoff run signoff/flag_latch.toml`, which checks its DRC and LVS and
simulates its extracted netlist in its bench at every corner.

To run the tests, the measurement-code tests and then `signoff run` on every
configuration in `signoff/`, run

    make check

`bash .ci/run` does the same on a new machine and reports the wall time.

## Simulation cost

One conversion of the whole circuit at tt costs 113 s of CPU, against the
15 s that the plan allowed. That is ngspice's analysis time for one 29 ns
transient of the converter and its bench fixture, with trtol = 2 and a
200 ps largest step: 4,176 Newton iterations over 9,053 circuit equations,
measured with ngspice's `rusage` on this 8-core machine
while three other runs shared it. Netlist parsing adds about 10 s. With eight
runs sharing the machine, as in CI, a conversion takes about 2.5 minutes. The
deck holds about 1,800 transistors, 1,260 of them in the SAR logic, and the
kit's transistor model gives each about five internal nodes.

The searches add 13 to 19 conversions to each run of a whole-circuit bench.
A search trial converts once from its own operating point and stops at about
19 ns, and in a plain ngspice run of the `function` deck at tt each trial took
29 to 36 s of analysis (about 3,950 Newton iterations over 583 time points),
after 101 s of netlist loading, expansion and parsing, while two other runs
shared the machine. In the same conditions the whole `function` bench at tt
took 24 minutes of wall time and 1,440 s of CPU, `make sine` 20 minutes and
1,180 s, `wakeup` 29 minutes and 1,730 s, and `code_error` 42 minutes and
2,490 s.

The clean-clone CI run of commit d0dde54, `bash .ci/run` with an empty HOME,
took 106 minutes of wall time on 8 cores, about 610 CPU minutes against the 150 that
the plan allowed. That run ended SIGNOFF FAIL only because the pending row
of the planted fault had gone stale once `function_typical` was met, and
that row has been removed since. Both misses stand in `signoff/pending`, and the SAR logic is
the first place to shrink.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells, a schematic and a symbol each |
| `layout/` | Magic scripts that draw the leaf cells laid out so far, one a cell |
| `spice/` | `ostra_core` and `ostra_adc` |
| `bench/` | ngspice decks, one a bench, and the fixture and the searches that they include |
| `scripts/` | Measurement code that the benches call |
| `tests/` | Tests of the measurement code, and the planted faults |
| `signoff/` | The configuration, the copy of the locked limits and the pending list |
| `doc/` | Design review and design notes |
