# Model parameter extraction
"""Simulate the comparator, delay line, bias DAC, flag latch, sampling switch
and CDAC at one corner and write the model's parameter file.

The blocks come from $SIGNOFF_NETLIST (the comparator, flag latch and delay
line extracted from their layouts) under the corner of $SIGNOFF_HEADER. Two
ngspice runs go side by side: the race deck holds one instance of each block
of the flag's race, so that a mismatch sample keeps the same devices through
every measurement, and the sampling deck holds the sampling switch, the two
CDAC sides and the noise operating points.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

LSB_V = 1.0 / 32
KIT_CELLS = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SENTINEL = -999.0

# Codes whose VBN is found, from which the bits' steps are fitted
BIAS_CODES = [0, 1, 2, 4, 8, 16, 32, 63]

# Codes whose delays are measured, one a decision transient
DELAY_CODES = [0, 9, 18, 27, 36, 45, 54, 63]

# Residues of the decision transients in LSB, both signs of each
DECISION_LSB = [0.25, 0.5, 1.0, 2.0]

# Residue of the delay transients
DELAY_RESIDUE_LSB = 4.0

# Code of the race and its bisection over the residue. The race needs its
# window edge inside the bisection's range at every corner, so it runs at a
# code among the calibrated codes of the corners.
RACE_CODE = 44
RACE_HIGH_LSB = 3.0
RACE_LOW_LSB = 0.02
RACE_HALVINGS = 9

# Clock levels of the comparator's noise operating points
NOISE_CLOCK_LEVELS = [0.6 + 0.05 * step for step in range(11)]

# Input pair widths of the comparator (2 um each) and of the delay line (1
# and 0.42 um), which scale the replica's noise from the comparator's
COMPARATOR_PAIR_UM = 2.0
DELAY_PAIR_UM = (1.0 + 0.42) / 2

# The SAR logic is not simulated here. Its time in each comparison cycle is
# the 1,096 ps that sar_sequence measured on the schematic at tt in the CI run
# of commit e9662da, and the output register is given as long. They only place
# DONE, which the controller's clock follows.
LOGIC_CYCLE_PS = 1096.0
OUTPUT_PS = 1096.0

# The comparator's threshold is bisected within +-40 mV, past any offset that
# the mismatch samples showed, to 40 uV.
OFFSET_RANGE_V = 40e-3
OFFSET_HALVINGS = 11


def common_head(title, header, netlist):
    return f"""{title}
.include {header}
.include {netlist}
.include {KIT_CELLS}
"""


def race_deck(header, netlist, vdd, vcm):
    """Comparator, delay line on the bias DAC and flag latch, wired as in the core.

    The loops change the sources with alter, which keeps the parsed circuit,
    where alterparam would parse the kit's models again on every step.
    """

    def bit_vectors(name, codes):
        return "\n".join(f"compose {name}_bit{bit} values " + " ".join(str(code >> bit & 1) for code in codes)
                         for bit in range(6))

    def apply_code(name, index):
        lines = []
        for bit in range(6):
            lines.append(f"  let level = {vdd} * {name}_bit{bit}[{index}]")
            lines.append(f"  alter vcode{bit} = $&level")
        return "\n".join(lines)

    def apply_fixed_code(code):
        return "\n".join(f"alter vcode{bit} = {vdd * (code >> bit & 1)}" for bit in range(6))

    def apply_input():
        return "\n".join([f"  let level = {vcm} + value / 2", "  alter vinp = $&level",
                          f"  let level = {vcm} - value / 2", "  alter vinn = $&level"])

    clock_high = "2.6n"
    magnitudes = " ".join(f"{lsb:g}" for lsb in DECISION_LSB for _ in (1, -1))
    signs = " ".join("1 0" for _ in DECISION_LSB)
    decision_codes = " ".join(str(code) for code in DELAY_CODES)

    return common_head("Model race of comparator, delay line and flag latch", header, netlist) + f"""
* Supplies
vdd vdd 0 {{vdd}}
vref vref 0 {{vref}}

* Comparator clock through a kit buffer to the comparator and the delay line,
* with the core's wire loads
vclock clock_source 0 pulse(0 {{vdd}} 0.3n 50p 50p {clock_high} 6n)
xclock clock_source 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_2
cwire_clkc clkc 0 7f

* Code on the bias DAC, static
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
xbias code5 code4 code3 code2 code1 code0 0 vbn vref vdd 0 bias_dac
xdelay clkc vbn clkd vdd 0 delay_line
cwire_vbn vbn 0 3f
cwire_clkd clkd 0 3f

* Comparator on top-plate loads
vinp inp_source 0 {{vcm}}
vinn inn_source 0 {{vcm}}
rinp inp_source inp 50
rinn inn_source inn 50
ctopp inp 0 0.65p
ctopn inn 0 0.65p
xcomparator inp inn clkc outp outn rdy vdd 0 comparator
coutp outp 0 14f
coutn outn 0 14f
cwire_rdy rdy 0 4f

* Flag latch between them, loaded by the SAR logic
xflag rdy clkd ready late vdd 0 flag_latch
cready ready 0 20f
clate late 0 20f

.control
set num_threads=1
save vdd vbn clkc rdy clkd outp outn ready late
let half = {vdd} / 2
let lsb = {LSB_V}
let broken = 0

* VBN at code 0, each code bit alone and code 63
echo "progress: VBN at 8 codes"
compose bias_codes values {" ".join(str(code) for code in BIAS_CODES)}
{bit_vectors("bias", BIAS_CODES)}
let i = 0
while i < {len(BIAS_CODES)}
  let code_now = bias_codes[i]
{apply_code("bias", "i")}
  op
  let level = v(vbn)
  echo "data vbn_code $&code_now $&level"
  setplot const
  destroy all
  let i = i + 1
end

* Bisect the comparator's threshold
echo "progress: comparator threshold"
{apply_fixed_code(63)}
let low = -{OFFSET_RANGE_V}
let high = {OFFSET_RANGE_V}
let below_seen = 0
let above_seen = 0
let halving = 0
while halving < {OFFSET_HALVINGS}
  let middle = (low + high) / 2
  let value = middle
{apply_input()}
  tran 2p 2.4n
  let positive = {SENTINEL}
  let negative = {SENTINEL}
  meas tran positive find v(outp) at=2.35n
  meas tran negative find v(outn) at=2.35n
  set measured_positive = "$&positive"
  set measured_negative = "$&negative"
  setplot const
  destroy all
  if $measured_positive < -1 | $measured_negative < -1
    let broken = 1
  end
  if $measured_positive > $measured_negative
    let high = middle
    let above_seen = 1
  else
    let low = middle
    let below_seen = 1
  end
  let halving = halving + 1
end
if below_seen = 0 | above_seen = 0
  echo "error: the comparator's threshold lies outside the bisection's bracket"
  let broken = 1
end
let threshold = (low + high) / 2
echo "data threshold_v $&threshold"

* Time the decisions at code 63, where RDY comes before CLKD
echo "progress: decision times"
* A minus sign in a compose list subtracts, so the signs are a list of their own
compose magnitudes values {magnitudes}
compose signs values {signs}
{apply_fixed_code(63)}
let i = 0
while i < {2 * len(DECISION_LSB)}
  let residue_now = (2 * signs[i] - 1) * magnitudes[i]
  let value = threshold + residue_now * lsb
{apply_input()}
  tran 2p 1.6n
  let decision = {SENTINEL}
  meas tran decision trig v(clkc) val=$&half rise=1 targ v(rdy) val=$&half rise=1
  set measured_decision = "$&decision"
  set measured_residue = "$&residue_now"
  setplot const
  destroy all
  echo "data decision $measured_residue $measured_decision"
  let i = i + 1
end

* Time the delays at {DELAY_RESIDUE_LSB} LSB, where RDY comes first at every code, so
* that the flag latch loads CLKD alike at each
echo "progress: delays"
compose codes values {decision_codes}
{bit_vectors("delay", DELAY_CODES)}
let value = threshold + {DELAY_RESIDUE_LSB} * lsb
{apply_input()}
let i = 0
while i < {len(DELAY_CODES)}
  let code_now = codes[i]
{apply_code("delay", "i")}
  tran 2p 1.6n
  let delay = {SENTINEL}
  let level = {SENTINEL}
  meas tran delay trig v(clkc) val=$&half rise=1 targ v(clkd) val=$&half rise=1
  meas tran level find v(vbn) at=0.25n
  set measured_delay = "$&delay"
  set measured_level = "$&level"
  set measured_code = "$&code_now"
  setplot const
  destroy all
  echo "data delay $measured_code $measured_level $measured_delay"
  let i = i + 1
end

* Race the comparator against the delayed clock at one code
echo "progress: race at code {RACE_CODE}"
{apply_fixed_code(RACE_CODE)}
let outcome = vector(2)
compose ends values {RACE_LOW_LSB} {RACE_HIGH_LSB}
let e = 0
while e < 2
  let value = threshold + ends[e] * lsb
{apply_input()}
  tran 2p 1.6n
  let ready_peak = {SENTINEL}
  let late_peak = {SENTINEL}
  meas tran ready_peak max v(ready) from=0.3n to=1.6n
  meas tran late_peak max v(late) from=0.3n to=1.6n
  set measured_ready = "$&ready_peak"
  set measured_late = "$&late_peak"
  setplot const
  destroy all
  if $measured_ready < -1 | $measured_late < -1
    let broken = 1
  end
  if $measured_ready > $measured_late
    let outcome[e] = 1
  else
    let outcome[e] = 0
  end
  let e = e + 1
end
let small_ready = outcome[0]
let large_ready = outcome[1]
echo "data race_ends $&small_ready $&large_ready"

let low = {RACE_LOW_LSB}
let high = {RACE_HIGH_LSB}
let edge_rdy = {SENTINEL}
let edge_clkd = {SENTINEL}
let halving = 0
while halving < {RACE_HALVINGS}
  let middle = (low + high) / 2
  let value = threshold + middle * lsb
{apply_input()}
  tran 2p 1.6n
  let ready_peak = {SENTINEL}
  let late_peak = {SENTINEL}
  let rdy_time = {SENTINEL}
  let clkd_time = {SENTINEL}
  meas tran ready_peak max v(ready) from=0.3n to=1.6n
  meas tran late_peak max v(late) from=0.3n to=1.6n
  meas tran rdy_time when v(rdy)=$&half rise=1
  meas tran clkd_time when v(clkd)=$&half rise=1
  set measured_ready = "$&ready_peak"
  set measured_late = "$&late_peak"
  set measured_rdy = "$&rdy_time"
  set measured_clkd = "$&clkd_time"
  setplot const
  destroy all
  if $measured_ready < -1 | $measured_late < -1 | $measured_rdy < 0 | $measured_clkd < 0
    let broken = 1
  end
  let granted_ready = 0
  if $measured_ready > $measured_late
    let granted_ready = 1
  end
  if granted_ready = large_ready
    let high = middle
  else
    let low = middle
  end
  let edge_rdy = $measured_rdy
  let edge_clkd = $measured_clkd
  echo "data race $&middle $&granted_ready $measured_rdy $measured_clkd"
  let halving = halving + 1
end
let edge = (low + high) / 2
echo "data race_edge_lsb $&edge"
echo "data broken $&broken"
rusage all
.endc
.end
"""


def sampling_deck(header, netlist, vdd):
    """Sampling gain on the two CDAC sides."""
    return common_head("Model sampling gain", header, netlist) + f"""
.param input=0.5

* Supplies
vdd vdd 0 {{vdd}}
vref vref 0 {{vref}}

* Track +16 LSB, hold at 2 ns, then switch the 16 LSB bits down at 4 ns
vinp inp_source 0 {{vcm+input/2}}
vinn inn_source 0 {{vcm-input/2}}
rinp inp_source inp 50
rinn inn_source inn 50
von on 0 pwl(0 {{vdd}} 2n {{vdd}} 2.05n 0)
vonb on_b 0 pwl(0 0 2n 0 2.05n {{vdd}})
xswitchp inp topp on on_b vdd 0 sample_switch
xswitchn inn topn on on_b vdd 0 sample_switch
cloadp topp 0 10f
cloadn topn 0 10f

* Bit controls at rest, one half of each bit on VREF and one on VSS. The
* 16 LSB bit moves the P side's VREF half to VSS and the N side's VSS half to
* VREF, as a decision "above" does.
vh16p h16p 0 pwl(0 0 4n 0 4.05n {{vdd}})
vl16p l16p 0 {{vdd}}
vh16n h16n 0 0
vl16n l16n 0 pwl(0 {{vdd}} 4n {{vdd}} 4.05n 0)
vh8p h8p 0 0
vl8p l8p 0 {{vdd}}
vh8n h8n 0 0
vl8n l8n 0 {{vdd}}
vh4p h4p 0 0
vl4p l4p 0 {{vdd}}
vh4n h4n 0 0
vl4n l4n 0 {{vdd}}
vh2p h2p 0 0
vl2p l2p 0 {{vdd}}
vh2n h2n 0 0
vl2n l2n 0 {{vdd}}
vdithp dithp 0 0
vdithn dithn 0 {{vdd}}
xdacp topp h16p l16p h8p l8p h4p l4p h2p l2p dithp vref 0 cdac
xdacn topn h16n l16n h8n l8n h4n l4n h2n l2n dithn vref 0 cdac

.control
set num_threads=1
let broken = 0

* Hold and step
echo "progress: sampling gain"
tran 5p 6n
let differential = v(topp) - v(topn)
let source = v(inp_source) - v(inn_source)
let held = {SENTINEL}
let stepped = {SENTINEL}
let applied = {SENTINEL}
meas tran held find differential at=3.9n
meas tran stepped find differential at=5.9n
meas tran applied find source at=1.9n
echo "data sampling $&applied $&held $&stepped"
rusage all
.endc
.end
"""


def noise_deck(header, netlist, vdd, vcm):
    """.noise of the comparator's first stage."""
    return common_head("Model comparator noise", header, netlist) + f"""
* Supplies
vdd vdd 0 {{vdd}}

* Comparator held part clocked, so that its first stage amplifies at a DC
* operating point, with its input trimmed to balance that stage
vnoiseclock noise_clock 0 {{vdd/2}}
vnoisep noise_inp 0 dc {{vcm}} ac 1
vnoisen noise_inn 0 {{vcm}}
xnoisecomparator noise_inp noise_inn noise_clock noise_outp noise_outn noise_rdy vdd 0 comparator

.control
set num_threads=1
* The first stage has no operating point of its own while it integrates, so
* the clock is held at a level and the input trimmed to balance the stage.
* The lowest input-referred density over the clock levels is kept, where the
* input pair's noise dominates that of the precharge devices.
echo "progress: noise"
compose levels values {" ".join(f"{level:g}" for level in NOISE_CLOCK_LEVELS)}
let lowest = 1
let lowest_level = -1
let lowest_trim = 0
let k = 0
while k < {len(NOISE_CLOCK_LEVELS)}
  let level_now = levels[k]
  alter vnoiseclock = $&level_now
  let low = -0.1
  let high = 0.1
  let halving = 0
  while halving < 20
    let middle = (low + high) / 2
    let level = {vcm} + middle / 2
    alter @vnoisep[dc] = $&level
    let level = {vcm} - middle / 2
    alter vnoisen = $&level
    op
    let imbalance = v(xnoisecomparator.fn) - v(xnoisecomparator.fp)
    set measured_imbalance = "$&imbalance"
    setplot const
    destroy all
    if $measured_imbalance < 0
      let high = middle
    else
      let low = middle
    end
    let halving = halving + 1
  end
  let trim_now = (low + high) / 2
  let level = {vcm} + trim_now / 2
  alter @vnoisep[dc] = $&level
  let level = {vcm} - trim_now / 2
  alter vnoisen = $&level
  noise v(xnoisecomparator.fn, xnoisecomparator.fp) vnoisep dec 10 1e7 1e7
  let density = {SENTINEL}
  let density = mean(inoise_spectrum)
  set measured_density = "$&density"
  setplot const
  destroy all
  echo "data comparator_noise_level $&level_now $&trim_now $measured_density"
  if $measured_density > 0 & $measured_density < lowest
    let lowest = $measured_density
    let lowest_level = level_now
    let lowest_trim = trim_now
  end
  let k = k + 1
end
echo "data comparator_trim $&lowest_trim"
echo "data comparator_input_density $&lowest"

rusage all
.endc
.end
"""


def run_decks(directory, decks):
    """Run the decks side by side, at most two ngspice processes."""
    processes = []
    for name, text in decks.items():
        path = directory / f"{name}.sp"
        path.write_text(text)
        log = open(directory / f"{name}.log", "w")
        print(f"model: running ngspice on {path.name}", flush=True)
        processes.append((name, subprocess.Popen(["ngspice", "-b", str(path)], stdout=log,
                                                 stderr=subprocess.STDOUT, cwd=directory), log))
    failed = []
    for name, process, log in processes:
        status = process.wait()
        log.close()
        text = (directory / f"{name}.log").read_text()
        for line in text.splitlines():
            if "progress:" in line:
                print(f"model: {name}: {line.strip()}", flush=True)
        if status != 0 or re.search(r"^\s*error", text, re.M | re.I):
            failed.append(name)
    return failed


def numbers(text, key):
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0] == "data" and fields[1] == key:
            rows.append([float(field) for field in fields[2:]])
    return rows


def fail(message):
    print(f"model: error: {message}", flush=True)
    sys.exit(1)


def fit_parameters(race_log, sampling_log, vdd, vref):
    # Bias DAC: VBN at code 0 and one step for each code bit, by least squares
    vbn = numbers(race_log, "vbn_code")
    if len(vbn) != len(BIAS_CODES) or any(row[1] <= 0 for row in vbn):
        fail(f"{len(vbn)} of {len(BIAS_CODES)} VBN points")
    codes = np.array([row[0] for row in vbn], dtype=int)
    levels = np.array([row[1] for row in vbn])
    design = np.column_stack([np.ones(len(codes))] + [(codes >> bit) & 1 for bit in range(6)])
    weights, *_ = np.linalg.lstsq(design, levels, rcond=None)
    vbn_error = np.max(np.abs(design @ weights - levels))
    print(f"model: VBN {levels[0]:.4f} V at code 0, {levels[-1]:.4f} V at code 63, "
          f"bit fit within {vbn_error * 1e3:.2f} mV", flush=True)

    # Comparator: t = tau ln(v_swing / |r|) + t_fixed over the residues near the window
    threshold = numbers(race_log, "threshold_v")
    decisions = numbers(race_log, "decision")
    if len(threshold) != 1 or len(decisions) != 2 * len(DECISION_LSB):
        fail("the comparator's threshold or decision times are missing")
    if any(row[1] <= 0 for row in decisions):
        fail("a decision time is missing")
    residue = np.array([abs(row[0]) * LSB_V for row in decisions])
    decision_ps = np.array([row[1] * 1e12 for row in decisions])
    slope, intercept = np.polyfit(np.log(vdd / residue), decision_ps, 1)
    tau_ps, fixed_ps = slope, intercept
    if tau_ps <= 0:
        fail(f"tau_reg {tau_ps:.1f} ps is not positive")
    print(f"model: tau_reg {tau_ps:.1f} ps, t_fixed {fixed_ps:.1f} ps, "
          f"decision at 1 LSB {decision_ps[4]:.1f} and {decision_ps[5]:.1f} ps", flush=True)

    # Delay line: delay against VBN, quadratic about the middle code's VBN
    delays = numbers(race_log, "delay")
    if len(delays) != len(DELAY_CODES) or any(row[1] <= 0 or row[2] <= 0 for row in delays):
        fail("a delay or its VBN is missing")
    delay_vbn = np.array([row[1] for row in delays])
    delay_ps = np.array([row[2] * 1e12 for row in delays])
    reference = float(np.mean(delay_vbn))
    a2, a1, a0 = np.polyfit(delay_vbn - reference, delay_ps, 2)
    print(f"model: delay {delay_ps[0]:.1f} ps at code {DELAY_CODES[0]}, "
          f"{delay_ps[-1]:.1f} ps at code {DELAY_CODES[-1]}", flush=True)

    # Flag latch: polarity from the race's ends, offset from the race's edge
    ends = numbers(race_log, "race_ends")
    race = numbers(race_log, "race")
    edge = numbers(race_log, "race_edge_lsb")
    broken = numbers(race_log, "broken")
    if len(ends) != 1 or len(edge) != 1 or len(race) != RACE_HALVINGS or not broken:
        fail("the race is incomplete")
    if broken[0][0] != 0:
        fail("a measure of the race deck failed")
    small_ready, large_ready = ends[0]
    if small_ready == large_ready:
        fail("the race's grant did not change over its residues")
    polarity = 1.0 if large_ready == 1 else -1.0
    edge_lsb = edge[0][0]
    _, _, rdy_time, clkd_time = race[-1]

    # Place the latch's offset so that the model's window at the race's code
    # is the race's edge. It then also takes up what the fits leave.
    race_vbn = weights[0] + sum(weights[bit + 1] for bit in range(6) if RACE_CODE >> bit & 1)
    race_delay_ps = a0 + a1 * (race_vbn - reference) + a2 * (race_vbn - reference) ** 2
    edge_decision_ps = tau_ps * math.log(vdd / (edge_lsb * LSB_V)) + fixed_ps
    latch_offset_ps = edge_decision_ps - race_delay_ps
    print(f"model: RDY {(rdy_time - clkd_time) * 1e12:.1f} ps after CLKD at the race's edge", flush=True)
    print(f"model: flag latch grants {'READY' if polarity > 0 else 'LATE'} to an early RDY, "
          f"window edge {edge_lsb:.3f} LSB at code {RACE_CODE}, "
          f"latch offset {latch_offset_ps:.1f} ps", flush=True)

    # Sampling gain, in steps of the 16 LSB bit
    sampling = numbers(sampling_log, "sampling")
    if len(sampling) != 1 or SENTINEL in sampling[0]:
        fail("the sampling measures are missing")
    applied, held, stepped = sampling[0]
    step16 = held - stepped
    gain = (held / (step16 / 16)) / (applied / LSB_V)
    print(f"model: held {held:.4f} V for {applied:.4f} V, 16 LSB step {step16:.4f} V, "
          f"gain {gain:.4f}", flush=True)

    # Window noise, an estimate. The comparator's input-referred noise
    # density at a balanced, part-clocked operating point, integrated over
    # the bandwidth of an integration that lasts t_fixed, is an error of the
    # residue at the window's edge, where the residue is about 1 LSB, and
    # tau_reg turns its relative size into a time. The delay line is a
    # replica of the comparator's first stage at narrower input devices, and
    # has no balanced operating point of its own, so its input-referred noise
    # is taken as the comparator's scaled by the square root of the width
    # ratio. The two add in power.
    comparator_density = numbers(sampling_log, "comparator_input_density")
    trim = numbers(sampling_log, "comparator_trim")
    if not comparator_density or comparator_density[0][0] <= 0:
        fail("the comparator's noise measure is missing")
    if not trim or abs(trim[0][0]) > 0.099:
        fail("the comparator's first stage could not be balanced within 0.1 V")
    bandwidth = 1.0 / (2.0 * max(fixed_ps, tau_ps) * 1e-12)
    comparator_noise_v = comparator_density[0][0] * math.sqrt(bandwidth)
    delay_noise_v = comparator_noise_v * math.sqrt(COMPARATOR_PAIR_UM / DELAY_PAIR_UM)
    noise_ps = tau_ps * math.hypot(comparator_noise_v, delay_noise_v) / LSB_V
    print(f"model: input-referred noise {comparator_noise_v * 1e3:.3f} mV in the comparator, "
          f"{delay_noise_v * 1e3:.3f} mV in the delay line, window noise {noise_ps:.2f} ps", flush=True)

    return {
        "vref_v": vref,
        "sampling_gain": gain,
        "dither_step_lsb": 0.5,
        "comparator_offset_v": -threshold[0][0],
        "v_swing_v": vdd,
        "tau_reg_ps": tau_ps,
        "t_fixed_ps": fixed_ps,
        "vbn_code0_v": weights[0],
        **{f"vbn_bit{bit}_v": weights[bit + 1] for bit in range(6)},
        "delay_vbn_ref_v": reference,
        "delay_a0_ps": a0,
        "delay_a1_ps_per_v": a1,
        "delay_a2_ps_per_v2": a2,
        "latch_offset_ps": latch_offset_ps,
        "flag_polarity": polarity,
        "window_noise_ps": noise_ps,
        "logic_cycle_ps": LOGIC_CYCLE_PS,
        "output_ps": OUTPUT_PS,
    }, edge_lsb


def write_parameters(parameters_path, directory):
    """Simulate the blocks in a directory and write the parameter file."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        fail("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner and the cells")
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
    vcm = float(os.environ.get("SIGNOFF_VCM", "0.9"))
    directory = Path(directory).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    run_name = (f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
                f"{os.environ.get('SIGNOFF_TEMP', '?')} C, "
                f"seed {os.environ.get('SIGNOFF_SEED') or 'none'}")
    print(f"model: block simulations at {run_name}", flush=True)

    failed = run_decks(directory, {
        "race": race_deck(header, netlist, vdd, vcm),
        "sampling": sampling_deck(header, netlist, vdd),
    })
    failed += run_decks(directory, {"noise": noise_deck(header, netlist, vdd, vcm)})
    if failed:
        fail(f"ngspice failed on {', '.join(failed)}")
    race_log = (directory / "race.log").read_text()
    sampling_log = (directory / "sampling.log").read_text()
    sampling_log += (directory / "noise.log").read_text()
    parameters, edge_lsb = fit_parameters(race_log, sampling_log, vdd, vref)

    lines = [f"# Generated by model/extract.py from block simulations at {run_name}"]
    lines += [f"{name} {value:.6g}" for name, value in parameters.items()]
    Path(parameters_path).write_text("\n".join(lines) + "\n")
    print(f"model: wrote {parameters_path}", flush=True)
    print(f"race_window_lsb = {edge_lsb:.4f}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--parameters", required=True, help="parameter file to write")
    parser.add_argument("--directory", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args()
    write_parameters(arguments.parameters, arguments.directory)


if __name__ == "__main__":
    main()
