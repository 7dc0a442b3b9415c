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
            +---------------+ TOPP  +-------------+ OUTP, OUTN, RDY  +------------+
 INP ------>| sample_switch |--+--->|  comparator |----------------->| flag_latch |--- READY, LATE ---+
            +---------------+  |    +-------------+                  +------------+                   |
                               |          ^ CLKC                          ^ CLKD                      v
                          +---------+     |          +------------+       |                    +-----------+
                          | cdac, P |     +--------->| delay_line |-------+                    | sar_logic |--> DOUT[5:0]
                          +---------+     |          +------------+                            |           |--> DONE, FLAG
            +---------------+ TOPN        |                ^ VBN                               |           |--> FLAG_EARLY
 INN ------>| sample_switch |--+--->      |          +------------+                            +-----------+
            +---------------+  |          |          |  bias_dac  |<-- DELAY_CODE[5:0]           |  |  |
                          +---------+     |          +------------+                             |  |  +--> CLKC
                          | cdac, N |<----|---------------------------------- DAC controls -----+  +-----> TRACK
                          +---------+                                                             <------- CLK, PD, RST_N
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

RESULTS_TABLE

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

COST_TEXT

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
