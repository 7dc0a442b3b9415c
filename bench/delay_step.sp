Delay step against the comparator regeneration time constant

.param code=0
.param b5={floor(code/32)} b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
.param input=1u

* Supplies
vdd vdd 0 {vdd}
vref vref 0 {vref}

* Clock and code through kit buffers
* The clock stays high for 2.6 ns, because at ss and -20 C the drawn
* comparator takes over 1.5 ns to decide a few microvolts.
vclock clock_source 0 pulse(0 {vdd} 0.3n 50p 50p 2.6n 6n)
xclockdelay clock_source 0 0 vdd vdd clk_delay sky130_fd_sc_hd__buf_2
xclockcomparator clock_source 0 0 vdd vdd clk_comparator sky130_fd_sc_hd__buf_2
vcode5 code5_source 0 {vdd*b5}
vcode4 code4_source 0 {vdd*b4}
vcode3 code3_source 0 {vdd*b3}
vcode2 code2_source 0 {vdd*b2}
vcode1 code1_source 0 {vdd*b1}
vcode0 code0_source 0 {vdd*b0}
xcode5 code5_source 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_2
xcode4 code4_source 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
xcode3 code3_source 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xcode2 code2_source 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xcode1 code1_source 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xcode0 code0_source 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2

* Delay line on the bias DAC, loaded by a flag latch
xbias code5 code4 code3 code2 code1 code0 0 vbn vref vdd 0 bias_dac
xdelay clk_delay vbn clkd vdd 0 delay_line
xflagdelay 0 clkd ready_delay late_delay vdd 0 flag_latch
cready_delay ready_delay 0 15f
clate_delay late_delay 0 15f

* Comparator on top-plate loads, loaded by a flag latch
vinp inp_source 0 {vcm+input/2}
vinn inn_source 0 {vcm-input/2}
rinp inp_source inp 50
rinn inn_source inn 50
ctopp inp 0 0.65p
ctopn inn 0 0.65p
xcomparator inp inn clk_comparator outp outn rdy vdd 0 comparator
coutp outp 0 10f
coutn outn 0 10f
xflagcomparator rdy 0 ready_comparator late_comparator vdd 0 flag_latch
cready_comparator ready_comparator 0 15f
clate_comparator late_comparator 0 15f

.control
set num_threads=1
save clk_delay clkd clk_comparator rdy vbn outp outn
let broken = 0

* Bisect the comparator's threshold first, because the drawn comparator has
* an offset of a few hundred microvolts from its wiring, which would hide the
* slope of the decision time below 1 mV. Twelve halvings of the 4 mV
* bracket leave it within 1 uV.
let low = -2e-3
let high = 2e-3
let below_seen = 0
let above_seen = 0
let halving = 0
while halving < 12
  let middle = (low + high) / 2
  alterparam input = $&middle
  reset
  tran 2p 3n
  let positive = -1
  let negative = -1
  meas tran positive find v(outp) at=2.8n
  meas tran negative find v(outn) at=2.8n
  set measured_positive = "$&positive"
  set measured_negative = "$&negative"
  setplot const
  destroy all
  if $measured_positive < -0.5 | $measured_negative < -0.5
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
let threshold = (low + high) / 2
if below_seen = 0 | above_seen = 0
  echo "error: the comparator's threshold lies outside -2 to +2 mV"
  let broken = 1
end
echo "progress: comparator threshold $&threshold V"

* sweep the comparator input above its threshold
compose inputs values 1e-6 1e-5 1e-4 1e-3 1e-2 31.25e-3
let decision = vector(6)
let i = 0
while i < 6
  let value = inputs[i] + threshold
  alterparam input = $&value
  reset
  tran 2p 3n
  let td = -1
  meas tran td trig v(clk_comparator) val=0.9 rise=1 targ v(rdy) val=0.9 rise=1
  set measured = "$&td"
  setplot const
  destroy all
  if $measured <= 0
    let broken = 1
  end
  let decision[i] = $measured
  echo "input $&value V, decision time $measured s"
  let i = i + 1
end

* fit tau_reg over the exponential region, 1 uV to 1 mV
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let i = 0
while i < 4
  let x = ln(inputs[i])
  let sx = sx + x
  let sy = sy + decision[i]
  let sxx = sxx + x * x
  let sxy = sxy + x * decision[i]
  let i = i + 1
end
let tau_reg = -(4 * sxy - sx * sy) / (4 * sxx - sx * sx)

* sweep the delay code
alterparam input = 31.25e-3
let delay = vector(64)
let bias = vector(64)
let k = 0
while k < 64
  alterparam code = $&k
  reset
  tran 2p 2n
  let td = -1
  let level = -1
  meas tran td trig v(clk_delay) val=0.9 rise=1 targ v(clkd) val=0.9 rise=1
  meas tran level find v(vbn) at=0.2n
  set measured = "$&td"
  set measured_bias = "$&level"
  setplot const
  destroy all
  if $measured <= 0 | $measured_bias <= 0
    let broken = 1
  end
  let delay[k] = $measured
  let bias[k] = $measured_bias
  echo "code $&k, delay $measured s, VBN $measured_bias V"
  let k = k + 1
end

* find the largest and the falling steps
let largest = 0
let falling = 0
let k = 0
while k < 63
  let step = delay[k + 1] - delay[k]
  if step > largest
    let largest = step
  end
  if step <= 0
    let falling = falling + 1
  end
  let k = k + 1
end

* predict the calibrated code
* The calibration holds the delay where it equals the comparator's decision
* time at a 1 LSB input. The code is interpolated between the two codes whose
* delays bracket that time, and held at 0 or 63 outside the range.
let predicted = -1
let k = 0
while k < 63
  if predicted lt 0 & delay[k] le decision[5] & delay[k + 1] gt decision[5]
    let predicted = k + (decision[5] - delay[k]) / (delay[k + 1] - delay[k])
  end
  let k = k + 1
end
if predicted lt 0 & delay[0] gt decision[5]
  echo "progress: every delay is longer than the decision time at 1 LSB, code 0 is predicted"
  let predicted = 0
end
if predicted lt 0
  echo "progress: every delay is shorter than the decision time at 1 LSB, code 63 is predicted"
  let predicted = 63
end

if broken = 1 | tau_reg <= 0
  echo "error: a delay or decision time could not be measured"
else
  let step_per_tau = largest / tau_reg
  let tau_reg_ps = tau_reg * 1e12
  let decision_1lsb_ps = decision[5] * 1e12
  let delay_code0_ps = delay[0] * 1e12
  let delay_code63_ps = delay[63] * 1e12
  let largest_step_ps = largest * 1e12
  echo "step_per_tau = $&step_per_tau"
  echo "tau_reg_ps = $&tau_reg_ps"
  echo "decision_1lsb_ps = $&decision_1lsb_ps"
  echo "delay_code0_ps = $&delay_code0_ps"
  echo "delay_code63_ps = $&delay_code63_ps"
  echo "largest_step_ps = $&largest_step_ps"
  echo "falling_steps = $&falling"
  let vbn_step_mv = (bias[0] - bias[63]) / 63 / 1m
  let vbn_code0_v = bias[0]
  let vbn_code63_v = bias[63]
  echo "vbn_code0_v = $&vbn_code0_v"
  echo "vbn_code63_v = $&vbn_code63_v"
  echo "vbn_step_mv = $&vbn_step_mv"
  let span = delay[63] / delay[0]
  echo "span = $&span"
  echo "predicted_code = $&predicted"
  let threshold_uv = threshold * 1e6
  echo "threshold_uv = $&threshold_uv"
end
.endc
.end
