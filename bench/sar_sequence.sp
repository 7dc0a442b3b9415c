* SAR logic sequence bench

.param window=1
* comparator times in nanoseconds after CLKC rises
.param t_decide=0.3 t_ready=0.38 t_tau=0.5 t_sign=0.6
.csparam window={window}
.csparam supply={vdd}
.csparam decision={t_ready}
.func step(x) {0.5*(1+tanh(x/0.02))}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* digital inputs with real edges
vclock clock_source 0 pulse(0 {vdd} 5n 50p 50p 12.45n 25n)
vreset reset_source 0 pwl(0 0 3n 0 3.05n {vdd} 345.5n {vdd} 345.55n 0 347.5n 0 347.55n {vdd})
vpower_down power_down_source 0 pwl(0 0 570.5n 0 570.55n {vdd} 622.5n {vdd} 622.55n 0)
vdither dither_source 0 pulse(0 {vdd} 105n 50p 50p 24.95n 50n)
vdither_enable dither_enable_source 0 {vdd}
xclock_buffer clock_source vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
xreset_buffer reset_source vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_2
xpower_down_buffer power_down_source vss vss vdd vdd pd sky130_fd_sc_hd__buf_2
xdither_buffer dither_source vss vss vdd vdd dither sky130_fd_sc_hd__buf_2
xdither_enable_buffer dither_enable_source vss vss vdd vdd dither_en sky130_fd_sc_hd__buf_2

* logic under test
xdut clk pd rst_n dither dither_en outp outn ready late clkc track track_b pd_bias
+ ph16 pl16 ph8 pl8 ph4 pl4 ph2 pl2 pdith nh16 nl16 nh8 nl8 nh4 nl4 nh2 nl2 ndith
+ dout5 dout4 dout3 dout2 dout1 dout0 flag flag_early done vdd vss sar_logic

* loads of the next stages
ctrack track 0 15f
ctrack_b track_b 0 15f
cclkc clkc 0 25f
cph16 ph16 0 40f
cpl16 pl16 0 40f
cnh16 nh16 0 40f
cnl16 nl16 0 40f
cph8 ph8 0 20f
cpl8 pl8 0 20f
cnh8 nh8 0 20f
cnl8 nl8 0 20f
cph4 ph4 0 10f
cpl4 pl4 0 10f
cnh4 nh4 0 10f
cnl4 nl4 0 10f
cph2 ph2 0 5f
cpl2 pl2 0 5f
cnh2 nh2 0 5f
cnl2 nl2 0 5f
cpdith pdith 0 5f
cndith ndith 0 5f
cpd_bias pd_bias 0 5f
cdone done 0 10f
cdout5 dout5 0 10f
cdout4 dout4 0 10f
cdout3 dout3 0 10f
cdout2 dout2 0 10f
cdout1 dout1 0 10f
cdout0 dout0 0 10f
cflag flag 0 10f
cflag_early flag_early 0 10f

* input in LSB, one volt per LSB
vinput xin 0 pwl(
+ 0 0.4
+ 30n 0.4 30.1n 0.4
+ 55n 0.4 55.1n 0.4
+ 80n 0.4 80.1n 0.4
+ 105n 0.4 105.1n -0.6
+ 130n -0.6 130.1n 31.6
+ 155n 31.6 155.1n -31.7
+ 180n -31.7 180.1n 16.3
+ 205n 16.3 205.1n -15.6
+ 230n -15.6 230.1n 15.7
+ 255n 15.7 255.1n 3.6
+ 280n 3.6 280.1n -20.3
+ 305n -20.3 305.1n 1.5
+ 330n 1.5 330.1n 2.4
+ 355n 2.4 355.1n 10.2
+ 380n 10.2 380.1n 10.2
+ 405n 10.2 405.1n 10.2
+ 430n 10.2 430.1n 10.2
+ 455n 10.2 455.1n -5.3
+ 480n -5.3 480.1n 27.7
+ 505n 27.7 505.1n 24.5
+ 530n 24.5 530.1n -8.4
+ 555n -8.4 555.1n 7.3
+ 580n 7.3 580.1n 12.9
+ 605n 12.9 605.1n 12.9
+ 630n 12.9 630.1n 12.9
+ 655n 12.9 655.1n 12.9
+ 680n 12.9 680.1n 12.9
+ 705n 12.9 705.1n 12.9
+ 730n 12.9 730.1n -27.2
+ 755n -27.2 755.1n 21.1
+ 780n 21.1 780.1n -12.6
+ 805n -12.6 805.1n 30.2
+ 830n 30.2 830.1n -24.7
+ 855n -24.7 855.1n 0.9
+ 880n 0.9 880.1n -0.1
+ 905n -0.1 905.1n -31.95
+ 930n -31.95 930.1n 31.95
+ )

* DAC stand-in, each half of a bit moves the residue by half its weight
bdac residue_target 0 v = v(xin)
+ - 8*(v(ph16)+{vdd}-v(nl16))/{vdd} + 8*(v(nh16)+{vdd}-v(pl16))/{vdd}
+ - 4*(v(ph8)+{vdd}-v(nl8))/{vdd} + 4*(v(nh8)+{vdd}-v(pl8))/{vdd}
+ - 2*(v(ph4)+{vdd}-v(nl4))/{vdd} + 2*(v(nh4)+{vdd}-v(pl4))/{vdd}
+ - 1*(v(ph2)+{vdd}-v(nl2))/{vdd} + 1*(v(nh2)+{vdd}-v(pl2))/{vdd}
rdac residue_target residue 1k
cdac residue 0 30f

* comparator timer, one volt per nanosecond of CLKC high
btimer 0 timer i = 1e-12*(v(clkc)/{vdd}*1e9*(1-step(v(timer)-3)) - (1-v(clkc)/{vdd})*v(timer)/10e-12)
ctimer timer 0 1p

* residue held while the timer is above 0.1 ns
bhold 0 held i = 1e-3*(v(residue)-v(held))*step(0.1-v(timer))
chold held 0 10f

* comparator and flag latch stand-ins
bclear_above clear_above 0 v = step(v(held)-{window})
bclear_below clear_below 0 v = step(-v(held)-{window})
bpositive positive 0 v = step(v(held))
boutp outp_drive 0 v = {vdd}*(v(clear_above)*step(v(timer)-{t_decide})
+ + (1-v(clear_above)-v(clear_below))*v(positive)*step(v(timer)-{t_sign}))
boutn outn_drive 0 v = {vdd}*(v(clear_below)*step(v(timer)-{t_decide})
+ + (1-v(clear_above)-v(clear_below))*(1-v(positive))*step(v(timer)-{t_sign}))
bready ready_drive 0 v = {vdd}*(v(clear_above)+v(clear_below))*step(v(timer)-{t_ready})
blate late_drive 0 v = {vdd}*(1-v(clear_above)-v(clear_below))*step(v(timer)-{t_tau})
routp outp_drive outp 1k
coutp outp 0 15f
routn outn_drive outn 1k
coutn outn 0 15f
rready ready_drive ready 1k
cready ready 0 15f
rlate late_drive late 1k
clate late 0 15f

* illegal start, conversion running with token 2 set and token 1 clear, CLKC low
.ic v(xdut.conv)={vdd} v(xdut.conv_b)=0
+ v(xdut.token2)={vdd} v(xdut.token2_b)=0 v(xdut.token1)=0 v(xdut.token1_b)={vdd}
+ v(clkc)=0

.control
set num_threads=1
save v(clk) v(rst_n) v(pd) v(xin) v(clkc) v(track) v(track_b) v(done) v(pd_bias) v(pdith) v(ndith)
+ v(ph16) v(pl16) v(nh16) v(nl16) v(ph8) v(pl8) v(nh8) v(nl8)
+ v(ph4) v(pl4) v(nh4) v(nl4) v(ph2) v(pl2) v(nh2) v(nl2)
+ v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(flag) v(flag_early)
+ v(xdut.orclk) v(xdut.token1) v(xdut.token2) v(xdut.token3) v(xdut.token4) v(xdut.last) v(xdut.conv)
echo "sar_sequence: running 38 clock periods"
tran 50p 964.5n 0 200p
echo "sar_sequence: transient done, checking"

* Slot kinds are 1 for a code, 0 for a reset during a conversion, 2 for
* power-down and 3 for an edge that the clock gate swallows after PD falls.
compose kind values 1 1 1 1 1 1 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1 1 1 2 2 3 3 3 1 1 1 1 1 1 1 1 1 1
let slots = length(kind)
let half = supply/2
let missing = 0
let wrong = 0
let exact = 0
let checked = 0
let equal = 0
let complement = 0
let powerdown_runs = 0
let swallowed_runs = 0
let reset_errors = 0
let conversion_sum = 0
let conversion_max = 0
let cycle_sum = 0
let cycle_count = 0
let clkc_after_last = 0

* tracking after the illegal start
let t_check = 2.9e-9
let sentinel = -1e9
let value = sentinel
meas tran value find v(track) at=$&t_check
if value eq sentinel
  let missing = missing + 1
end
let reset_errors = reset_errors + (value lt half)
let value = sentinel
meas tran value find v(done) at=$&t_check
if value eq sentinel
  let missing = missing + 1
end
let reset_errors = reset_errors + (value lt half)
foreach node clkc xdut.token1 xdut.token2 xdut.token3 xdut.token4 xdut.last xdut.conv ph16 nh16
  let value = sentinel
  meas tran value find v($node) at=$&t_check
  if value eq sentinel
    let missing = missing + 1
  end
  let reset_errors = reset_errors + (value gt half)
end
let value = sentinel
meas tran value max v(track_b) from=3.2e-9 to=17e-9
if value eq sentinel
  let missing = missing + 1
end
let reset_errors = reset_errors + (value gt half)
echo "sar_sequence: reset from illegal state, $&reset_errors errors"

let slot = 0
while slot lt slots
  let t_fall = 17.5e-9 + 25e-9*slot
  let t_read = t_fall + 20e-9
  let t_from = t_fall - 1e-9

  if kind[slot] eq 1
    let x = sentinel
    meas tran x find v(xin) at=$&t_fall
    if x eq sentinel
      let missing = missing + 1
    end

    * read the code
    let code = 0
    let weight = 32
    foreach bit 5 4 3 2 1 0
      let value = sentinel
      meas tran value find v(dout$bit) at=$&t_read
      if value eq sentinel
        let missing = missing + 1
      end
      let code = code + weight*(value gt half)
      let weight = weight/2
    end
    let value = sentinel
    meas tran value find v(flag) at=$&t_read
    let flag_read = value gt half
    let value = sentinel
    meas tran value find v(flag_early) at=$&t_read
    if value eq sentinel
      let missing = missing + 1
    end
    let early_read = value gt half

    * model the ideal conversion
    let residue = x
    let early = 0
    let w = 16
    while w ge 2
      if abs(residue) lt window
        let early = 1
        let residue = residue + w
      else
        if residue ge 0
          let residue = residue - w
        else
          let residue = residue + w
        end
      end
      let w = w/2
    end
    let expected = floor(x) + 32
    let expected_flag = abs(residue) lt window
    let error = abs(code - expected)
    let bad = (error gt early) + (flag_read ne expected_flag) + (early_read ne early)
    let wrong = wrong + (bad gt 0)
    let exact = exact + (error eq 0)
    let checked = checked + 1

    * check the controls when the output register clocks
    let t_output = sentinel
    meas tran t_output when v(xdut.orclk)=$&half rise=1 td=$&t_fall
    if t_output eq sentinel
      let missing = missing + 1
    end
    foreach bit_weight 16 8 4 2
      let ph = sentinel
      let nh = sentinel
      let pl = sentinel
      let nl = sentinel
      meas tran ph find v(ph$bit_weight) at=$&t_output
      meas tran nh find v(nh$bit_weight) at=$&t_output
      meas tran pl find v(pl$bit_weight) at=$&t_output
      meas tran nl find v(nl$bit_weight) at=$&t_output
      if ph eq sentinel
        let missing = missing + 1
      end
      let equal = equal + ((ph gt half) eq (nh gt half))
      let complement = complement + ((pl gt half) eq (nh gt half)) + ((nl gt half) eq (ph gt half))
    end

    * time the conversion
    let t_clock = sentinel
    let t_done = sentinel
    let t_first = sentinel
    let t_fifth = sentinel
    meas tran t_clock when v(clk)=$&half fall=1 td=$&t_from
    meas tran t_done when v(done)=$&half rise=1 td=$&t_fall
    meas tran t_first when v(clkc)=$&half rise=1 td=$&t_fall
    meas tran t_fifth when v(clkc)=$&half rise=5 td=$&t_fall
    if t_fifth eq sentinel
      let missing = missing + 1
    end
    let t_fifth_fall = sentinel
    meas tran t_fifth_fall when v(clkc)=$&half fall=5 td=$&t_fall
    if t_fifth_fall eq sentinel
      let missing = missing + 1
    end
    let t_quiet = t_fifth_fall + 0.2e-9
    let value = sentinel
    meas tran value max v(clkc) from=$&t_quiet to=$&t_read
    if value gt clkc_after_last
      let clkc_after_last = value
    end
    let conversion = t_done - t_clock
    let conversion_sum = conversion_sum + conversion
    if conversion gt conversion_max
      let conversion_max = conversion
    end
    let cycle_sum = cycle_sum + (t_fifth - t_first)/4
    let cycle_count = cycle_count + 1

    echo "sar_sequence: slot $&slot x $&x code $&code expected $&expected flag $&flag_read early $&early_read conversion $&conversion"
  end

  if kind[slot] eq 2
    let value = sentinel
    meas tran value max v(track_b) from=$&t_from to=$&t_read
    if value eq sentinel
      let missing = missing + 1
    end
    let powerdown_runs = powerdown_runs + (value gt half)
    echo "sar_sequence: slot $&slot power-down, TRACK_B peak $&value"
  end

  if kind[slot] eq 3
    let value = sentinel
    meas tran value max v(track_b) from=$&t_from to=$&t_read
    if value eq sentinel
      let missing = missing + 1
    end
    let swallowed_runs = swallowed_runs + (value gt half)
    echo "sar_sequence: slot $&slot swallowed after release, TRACK_B peak $&value"
  end

  if kind[slot] eq 0
    let t_after = t_fall + 5.5e-9
    let value = sentinel
    meas tran value find v(track) at=$&t_after
    if value eq sentinel
      let missing = missing + 1
    end
    let reset_errors = reset_errors + (value lt half)
    echo "sar_sequence: slot $&slot reset during conversion, TRACK $&value"
  end
  let slot = slot + 1
end

* power-down bias control held until the conversion ends
let t_pd = 570.7e-9
let pd_bias_early = 0
if t_pd gt 0
  let t_pd_done = sentinel
  let t_bias = sentinel
  meas tran t_pd_done when v(done)=$&half rise=1 td=$&t_pd
  meas tran t_bias when v(pd_bias)=$&half rise=1 td=$&t_pd
  if t_bias eq sentinel
    let missing = missing + 1
  end
  let pd_bias_early = t_bias lt t_pd_done
end

* dither step against the opening of the sampling switch
let t_dither_slot = 117.5e-9
let t_track_off = sentinel
let t_dither = sentinel
meas tran t_track_off when v(track)=$&half fall=1 td=$&t_dither_slot
meas tran t_dither when v(pdith)=$&half fall=1 td=$&t_dither_slot
if t_dither eq sentinel
  let missing = missing + 1
end
let dither_after_track = (t_dither - t_track_off)*1e9

if missing gt 0
  echo "error: $&missing measurements failed, no figures"
else
  let conversion_ns = conversion_max*1e9
  let conversion_mean_ns = conversion_sum/cycle_count*1e9
  let cycle_ns = cycle_sum/cycle_count*1e9
  let logic_ns = cycle_ns - decision
  echo "checked_codes = $&checked"
  echo "exact_codes = $&exact"
  echo "wrong_codes = $&wrong"
  echo "equal_controls = $&equal"
  echo "complement_errors = $&complement"
  echo "powerdown_conversions = $&powerdown_runs"
  echo "swallowed_conversions = $&swallowed_runs"
  echo "pd_bias_early = $&pd_bias_early"
  echo "reset_errors = $&reset_errors"
  echo "conversion_ns = $&conversion_ns"
  echo "conversion_mean_ns = $&conversion_mean_ns"
  echo "cycle_ns = $&cycle_ns"
  echo "logic_ns = $&logic_ns"
  echo "dither_after_track_ns = $&dither_after_track"
  echo "clkc_after_last_v = $&clkc_after_last"
end
rusage time
.endc

.end
