Window search on the replica

.param trial_code=32
.param b5={floor(trial_code/32)} b4={floor(trial_code/16)-2*floor(trial_code/32)}
.param b3={floor(trial_code/8)-2*floor(trial_code/16)} b2={floor(trial_code/4)-2*floor(trial_code/8)}
.param b1={floor(trial_code/2)-2*floor(trial_code/4)} b0={trial_code-2*floor(trial_code/2)}
.param lsb=31.25m

* Supplies
vdd vdd 0 {vdd}
vref vref 0 {vref}

* Inputs, +1 LSB for the first comparison and -1 LSB for the second
vinp inp_source 0 pwl(0 {vcm+lsb/2} 2.2n {vcm+lsb/2} 2.25n {vcm-lsb/2})
vinn inn_source 0 pwl(0 {vcm-lsb/2} 2.2n {vcm-lsb/2} 2.25n {vcm+lsb/2})
rinp inp_source inp 50
rinn inn_source inn 50

* Clock and code through kit buffers
vclock clock_source 0 pulse(0 {vdd} 1n 50p 50p 1n 2n)
xclock clock_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
vcode5 code5_source 0 {vdd*b5}
vcode4 code4_source 0 {vdd*b4}
vcode3 code3_source 0 {vdd*b3}
vcode2 code2_source 0 {vdd*b2}
vcode1 code1_source 0 {vdd*b1}
vcode0 code0_source 0 {vdd*b0}
vpd pd_source 0 0
xcode5 code5_source 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_2
xcode4 code4_source 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
xcode3 code3_source 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xcode2 code2_source 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xcode1 code1_source 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xcode0 code0_source 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xpd pd_source 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

.include $ROOT/spice/window_replica.spice
xreplica inp inn clk code5 code4 code3 code2 code1 code0 pd ready late vref vdd 0 window_replica
cready ready 0 15f
clate late 0 15f

.control
set num_threads=1
save v(ready) v(late)
let code = 0
let bit = 32
let broken = 0
while bit >= 1
  let trial = code + bit
  alterparam trial_code = $&trial
  reset
  tran 5p 4.2n

  * measure both comparisons
  let late_above = -1
  let late_below = -1
  let ready_above = -1
  let ready_below = -1
  meas tran late_above max v(late) from=1n to=2n
  meas tran late_below max v(late) from=3n to=4n
  meas tran ready_above max v(ready) from=1n to=2n
  meas tran ready_below max v(ready) from=3n to=4n
  if late_above < 0 | late_below < 0 | ready_above < 0 | ready_below < 0
    let broken = 1
  end

  * check that exactly one output rose each time
  let half = v(vdd)[0] / 2
  if (late_above > half) = (ready_above > half)
    let broken = 1
  end
  if (late_below > half) = (ready_below > half)
    let broken = 1
  end

  * keep the bit while either comparison is flagged
  if late_above > half | late_below > half
    let code = trial
    echo "trial code $&trial flagged, bit kept"
  else
    echo "trial code $&trial resolved, bit cleared"
  end
  let bit = bit / 2
end

if broken = 1
  echo "error: a comparison gave both or neither of READY and LATE"
else
  if code = 0 | code = 63
    echo "error: window search ended at code $&code"
  else
    echo "window_code = $&code"
  end
end
.endc
.end
