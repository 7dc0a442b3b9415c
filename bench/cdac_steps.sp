* CDAC steps and sampling
* supplies
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 3
xdecap vref 0 vref_decap

* differential input through the source impedance
vinp inp_source 0 pwl(0 {vcm} 1n {vcm} 1.05n {vcm+0.5} 6n {vcm+0.5} 6.05n {vcm}
+ 31n {vcm} 31.05n {vcm-0.375} 38n {vcm-0.375} 38.05n {vcm+0.375} 45n {vcm+0.375} 45.05n {vcm+0.1875}
+ 52n {vcm+0.1875} 52.05n {vcm-0.46875} 59n {vcm-0.46875} 59.05n {vcm+0.46875})
vinn inn_source 0 pwl(0 {vcm} 1n {vcm} 1.05n {vcm-0.5} 6n {vcm-0.5} 6.05n {vcm}
+ 31n {vcm} 31.05n {vcm+0.375} 38n {vcm+0.375} 38.05n {vcm-0.375} 45n {vcm-0.375} 45.05n {vcm-0.1875}
+ 52n {vcm-0.1875} 52.05n {vcm+0.46875} 59n {vcm+0.46875} 59.05n {vcm-0.46875})
rinp inp_source inp 50
rinn inn_source inn 50

* sampling switches
von on_stimulus 0 pwl(0 {vdd} 12n {vdd} 12.02n 0 31n 0 31.02n {vdd} 37n {vdd} 37.02n 0
+ 38n 0 38.02n {vdd} 44n {vdd} 44.02n 0 45n 0 45.02n {vdd} 51n {vdd} 51.02n 0
+ 52n 0 52.02n {vdd} 58n {vdd} 58.02n 0 59n 0 59.02n {vdd} 65n {vdd} 65.02n 0)
vonb on_b_stimulus 0 pwl(0 0 12n 0 12.02n {vdd} 31n {vdd} 31.02n 0 37n 0 37.02n {vdd}
+ 38n {vdd} 38.02n 0 44n 0 44.02n {vdd} 45n {vdd} 45.02n 0 51n 0 51.02n {vdd}
+ 52n {vdd} 52.02n 0 58n 0 58.02n {vdd} 59n {vdd} 59.02n 0 65n 0 65.02n {vdd})
xbon on_stimulus 0 0 vdd vdd on sky130_fd_sc_hd__buf_2
xbonb on_b_stimulus 0 0 vdd vdd on_b sky130_fd_sc_hd__buf_2
xsp inp topp on on_b vdd 0 sample_switch
xsn inn topn on on_b vdd 0 sample_switch

* comparator input and wiring on each top plate
cloadp topp 0 10f
cloadn topn 0 10f

* bit controls, each one pulse, above on the P side H and N side L, below on the P side L and N side H
vh16p h16p_stimulus 0 pulse(0 {vdd} 13n 20p 20p 1n 100n)
vl16n l16n_stimulus 0 pulse({vdd} 0 13n 20p 20p 1n 100n)
vl16p l16p_stimulus 0 pulse({vdd} 0 15n 20p 20p 1n 100n)
vh16n h16n_stimulus 0 pulse(0 {vdd} 15n 20p 20p 1n 100n)
vh8p h8p_stimulus 0 pulse(0 {vdd} 17n 20p 20p 1n 100n)
vl8n l8n_stimulus 0 pulse({vdd} 0 17n 20p 20p 1n 100n)
vl8p l8p_stimulus 0 pulse({vdd} 0 19n 20p 20p 1n 100n)
vh8n h8n_stimulus 0 pulse(0 {vdd} 19n 20p 20p 1n 100n)
vh4p h4p_stimulus 0 pulse(0 {vdd} 21n 20p 20p 1n 100n)
vl4n l4n_stimulus 0 pulse({vdd} 0 21n 20p 20p 1n 100n)
vl4p l4p_stimulus 0 pulse({vdd} 0 23n 20p 20p 1n 100n)
vh4n h4n_stimulus 0 pulse(0 {vdd} 23n 20p 20p 1n 100n)
vh2p h2p_stimulus 0 pulse(0 {vdd} 25n 20p 20p 1n 100n)
vl2n l2n_stimulus 0 pulse({vdd} 0 25n 20p 20p 1n 100n)
vl2p l2p_stimulus 0 pulse({vdd} 0 27n 20p 20p 1n 100n)
vh2n h2n_stimulus 0 pulse(0 {vdd} 27n 20p 20p 1n 100n)

* dither, the N side rests with its bottom plate at VSS
vdithp dithp_stimulus 0 pulse(0 {vdd} 29n 20p 20p 1n 100n)
vdithn dithn_stimulus 0 pulse({vdd} 0 29n 20p 20p 1n 100n)

* control buffers
xbh16p h16p_stimulus 0 0 vdd vdd h16p sky130_fd_sc_hd__buf_2
xbl16p l16p_stimulus 0 0 vdd vdd l16p sky130_fd_sc_hd__buf_2
xbh8p h8p_stimulus 0 0 vdd vdd h8p sky130_fd_sc_hd__buf_2
xbl8p l8p_stimulus 0 0 vdd vdd l8p sky130_fd_sc_hd__buf_2
xbh4p h4p_stimulus 0 0 vdd vdd h4p sky130_fd_sc_hd__buf_2
xbl4p l4p_stimulus 0 0 vdd vdd l4p sky130_fd_sc_hd__buf_2
xbh2p h2p_stimulus 0 0 vdd vdd h2p sky130_fd_sc_hd__buf_2
xbl2p l2p_stimulus 0 0 vdd vdd l2p sky130_fd_sc_hd__buf_2
xbdithp dithp_stimulus 0 0 vdd vdd dithp sky130_fd_sc_hd__buf_2
xbh16n h16n_stimulus 0 0 vdd vdd h16n sky130_fd_sc_hd__buf_2
xbl16n l16n_stimulus 0 0 vdd vdd l16n sky130_fd_sc_hd__buf_2
xbh8n h8n_stimulus 0 0 vdd vdd h8n sky130_fd_sc_hd__buf_2
xbl8n l8n_stimulus 0 0 vdd vdd l8n sky130_fd_sc_hd__buf_2
xbh4n h4n_stimulus 0 0 vdd vdd h4n sky130_fd_sc_hd__buf_2
xbl4n l4n_stimulus 0 0 vdd vdd l4n sky130_fd_sc_hd__buf_2
xbh2n h2n_stimulus 0 0 vdd vdd h2n sky130_fd_sc_hd__buf_2
xbl2n l2n_stimulus 0 0 vdd vdd l2n sky130_fd_sc_hd__buf_2
xbdithn dithn_stimulus 0 0 vdd vdd dithn sky130_fd_sc_hd__buf_2

* DAC sides
xcp topp h16p l16p h8p l8p h4p l4p h2p l2p dithp vref 0 cdac
xcn topn h16n l16n h8n l8n h4n l4n h2n l2n dithn vref 0 cdac

.save v(topp) v(topn) v(inp_source) v(inn_source) v(vdd) v(h16p) v(l16p) i(vref)

.control
set num_threads=1
option reltol=1e-4
echo "progress: running the transient"
tran 5p 66n
echo "progress: transient done, measuring"

let lsb = 31.25m
let band = 0.1 * lsb
let vd = v(topp) - v(topn)
let vin = v(inp_source) - v(inn_source)
let cm = (v(topp) + v(topn)) / 2

* A failed meas leaves its vector as it was, so every measurement starts at a marker value
* that the check below looks for.
set measurements = ( t_track supply t_above t_below settled_above settled_below t_above_settled t_below_settled
+ cm_sampled cm_after cm_low cm_high dither_rest dither_on vref_charge
+ held_0 input_0 held_m24 input_m24 held_p24 input_p24 held_p12 input_p12
+ held_m30 input_m30 held_p30 input_p30
+ rest_a_16 above_16 rest_b_16 below_16 rest_a_8 above_8 rest_b_8 below_8
+ rest_a_4 above_4 rest_b_4 below_4 rest_a_2 above_2 rest_b_2 below_2 )
foreach name $measurements
  let $name = 1e30
end

* track a full-scale step
let error_track = abs(vd - 1.0) * (time gt 1.5n) * (time lt 6n)
meas tran t_track when error_track=band fall=last > /dev/null

* read the levels around every bit step
let index = 0
foreach bit 16 8 4 2
  let start = 13n + 4n * index
  meas tran rest_a_$bit find vd at=start-50p > /dev/null
  meas tran above_$bit find vd at=start+950p > /dev/null
  meas tran rest_b_$bit find vd at=start+1950p > /dev/null
  meas tran below_$bit find vd at=start+2950p > /dev/null
  let index = index + 1
end
meas tran dither_rest find vd at=28.95n > /dev/null
meas tran dither_on find vd at=29.95n > /dev/null

* time the 16 LSB steps from the control edge
meas tran supply find v(vdd) at=1n > /dev/null
let half_supply = supply / 2
meas tran t_above when v(h16p)=$&half_supply rise=1 > /dev/null
meas tran t_below when v(l16p)=$&half_supply fall=1 > /dev/null
meas tran settled_above find vd at=13.95n > /dev/null
meas tran settled_below find vd at=15.95n > /dev/null
let error_above = abs(vd - settled_above) * (time gt t_above) * (time lt 13.95n)
let error_below = abs(vd - settled_below) * (time gt t_below) * (time lt 15.95n)
meas tran t_above_settled when error_above=band fall=last > /dev/null
meas tran t_below_settled when error_below=band fall=last > /dev/null

* common mode
meas tran cm_sampled find cm at=12.9n > /dev/null
meas tran cm_after find cm at=30.9n > /dev/null
meas tran cm_low min cm from=12.9n to=30.9n > /dev/null
meas tran cm_high max cm from=12.9n to=30.9n > /dev/null

* compare four held values with their inputs
meas tran held_0 find vd at=12.9n > /dev/null
meas tran input_0 find vin at=12.9n > /dev/null
meas tran held_m24 find vd at=37.9n > /dev/null
meas tran input_m24 find vin at=37.9n > /dev/null
meas tran held_p24 find vd at=44.9n > /dev/null
meas tran input_p24 find vin at=44.9n > /dev/null
meas tran held_p12 find vd at=51.9n > /dev/null
meas tran input_p12 find vin at=51.9n > /dev/null
meas tran held_m30 find vd at=58.9n > /dev/null
meas tran input_m30 find vin at=58.9n > /dev/null
meas tran held_p30 find vd at=65.9n > /dev/null
meas tran input_p30 find vin at=65.9n > /dev/null

* charge drawn from VREF over the steps
meas tran vref_charge integ i(vref) from=12.9n to=30.9n > /dev/null

* check that every measurement ran
let figures_missing = 0
foreach name $measurements
  if $name > 1e29
    echo "error: $name could not be measured"
    let figures_missing = figures_missing + 1
  end
end

if figures_missing > 0
  echo "error: $&figures_missing measurements failed, no figures printed"
else
  let step_sum = 0
  foreach bit 16 8 4 2
    let step_above = (rest_a_$bit - above_$bit) / lsb
    let step_below = (below_$bit - rest_b_$bit) / lsb
    let step = (step_above + step_below) / 2
    let step_sum = step_sum + step
    echo "progress: bit $bit above $&step_above LSB, below $&step_below LSB"
    echo "step{$bit}_lsb = $&step"
  end
  let dither = (dither_rest - dither_on) / lsb
  echo "dither_lsb = $&dither"

  let settle_above = (t_above_settled - t_above) / 1p
  let settle_below = (t_below_settled - t_below) / 1p
  echo "progress: 16 LSB above settles in $&settle_above ps, below in $&settle_below ps"
  let settle16 = settle_above
  if settle_below > settle_above
    let settle16 = settle_below
  end
  echo "settle16_ps = $&settle16"

  let track = (t_track - 1n) / 1n
  echo "track_ns = $&track"

  let cm_shift = (cm_high - cm_low) / 1m
  echo "cm_sampled_v = $&cm_sampled"
  echo "cm_after_v = $&cm_after"
  echo "cm_swing_mv = $&cm_shift"

  let inject_0 = (held_0 - input_0) / lsb
  let inject_m24 = (held_m24 - input_m24) / lsb
  let inject_p24 = (held_p24 - input_p24) / lsb
  let inject_p12 = (held_p12 - input_p12) / lsb
  echo "inject_0_lsb = $&inject_0"
  echo "inject_m24_lsb = $&inject_m24"
  echo "inject_p12_lsb = $&inject_p12"
  echo "inject_p24_lsb = $&inject_p24"
  let inject_m30 = (held_m30 - input_m30) / lsb
  let inject_p30 = (held_p30 - input_p30) / lsb
  echo "inject_m30_lsb = $&inject_m30"
  echo "inject_p30_lsb = $&inject_p30"
  let inject_slope = (inject_p24 - inject_m24) * 100 / 48
  let inject_bow = inject_p12 - (inject_0 + inject_p24) / 2
  echo "inject_gain_pct = $&inject_slope"
  echo "inject_bow_lsb = $&inject_bow"

  * place the last transition
  * After comparisons 1 to 4 have all switched, the held value meets the four
  * steps together. The window search sets the flag edge 1 LSB of input above
  * that point, so the code reaches 63 there, whose ideal place is +31 LSB.
  * The gain is taken from the samples at +30 and -30 LSB, because the
  * injection compresses near full scale and a line through +24 and -24 LSB
  * misses it, and the sample at 0 LSB still carries the previous one at ss.
  let held_gain = (held_p30 - held_m30) / (input_p30 - input_m30)
  let last_transition = step_sum / held_gain + 1
  let gain_code_error = last_transition - 31
  echo "progress: steps add up to $&step_sum LSB, held gain $&held_gain"
  echo "step_sum_lsb = $&step_sum"
  echo "last_transition_lsb = $&last_transition"
  echo "gain_code_error_lsb = $&gain_code_error"

  let charge = vref_charge / 1f
  echo "vref_charge_fc = $&charge"
end
.endc
.end
