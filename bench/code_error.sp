OSTRA code error near the mid-scale and quarter-scale transitions

* The signs of comparisons 1, 2 and 5 (codes 31 to 32, 15 to 16 and 33 to
* 34) are bisected to within 100 uV, and then the upper window edges of
* comparisons 1 and 2, where RDY and the delayed clock tie in the flag
* latch. Then fine ramps of quarter-LSB steps cross mid-scale and quarter
* scale. Every conversion is recorded.

.control
* results kept across analyses
let uppers = vector(5) * 0
let widths = vector(5) * 0
let halvings = vector(5) * 0
let thresholds = vector(2) * 0
let index = 0
let offset_estimate = 0
let upper = 0
let centre = 0
let low = 0
let high = 0
let count = 0
let step = 0
let middle = 0
let shift = 0
let code = 0
let flag_bit = 0
let transition = 0
let below_seen = 0
let above_seen = 0
let edge_trial = 0
let confirming = 0
let comparison = 0
let flagged = 0
let decisions = 0
.endc

.include spice/ostra_core.spice
.include spice/ostra_adc.spice
.include bench/lib/converter.inc
.include bench/lib/searches.inc


* fine ramps in LSB, changed 2 ns after each sampling edge
vstair stair 0 pwl(
+ 0 -0.375
+ 6n -0.375 6.1n -0.125
+ 31n -0.125 31.1n 0.125
+ 56n 0.125 56.1n 0.375
+ 81n 0.375 81.1n -15.875
+ 106n -15.875 106.1n -15.625
+ )
vexact exact 0 0

* offset and controls
voffset offset 0 0
vclock clock_source 0 pulse({vdd} 0 4n 100p 100p 12.4n 25n)
vreset reset_source 0 pwl(0 0 1n 0 1.1n {vdd})
vpd pd_source 0 0
vcal_en cal_en_source 0 0
vdither_en dither_en_source 0 0

* edge trial end
* A window-edge trial stops once comparison 3 has taken the token, about
* 0.6 ns after TOKEN3 rises. It is read when EDGE_END passes 0.3 V, about
* 0.2 ns after TOKEN3 rises, once the decision latches and the early flag of
* comparisons 1 and 2 have settled.
vedge edge 0 0
bedge_done edge_done 0 v = v(edge) * (time > 7e-9 ? v(xadc.xcore.xlogic.token3) : 0)
redge_done edge_done edge_end 1k
cedge_end edge_end 0 1p

.control
set num_threads=1

* Searches to run, with the code above each transition, the half-width of
* the first bracket in LSB and the number of halvings. The sign of
* comparison 1 comes first, centred on the offset found by the searches
* within 0.125 LSB, and gives the offset that centres the others. The sign
* of comparison 5 lies 2 LSB above it. The sign of comparison 2 starts 2 LSB
* wide, because the gain error of the sampling switch moves it by up to 0.6
* LSB. The signs end in brackets of 61 uV.
let offset_estimate = offset_lsb
let uppers[0] = 32
let widths[0] = 0.125
let halvings[0] = 7
let uppers[1] = 16
let widths[1] = 1
let halvings[1] = 10
let uppers[2] = 34
let widths[2] = 0.125
let halvings[2] = 7

* The window edges of comparisons 1 and 2 are searched from 0.25 to 2.25
* LSB above the signs just found, and end in brackets of 61 uV. Each trial
* ends after comparison 2 and is judged on the early flag, and both DAC
* controls of the bit are read there. Two whole conversions then convert
* at the two ends of the last bracket, where RDY and the delayed clock tie.
let uppers[3] = 33
let widths[3] = 1
let halvings[3] = 10
let uppers[4] = 17
let widths[4] = 1
let halvings[4] = 10
save v(edge_end) v(xadc.xcore.xlogic.flag_early_b) v(xadc.xcore.ph16) v(xadc.xcore.nh16)
+ v(xadc.xcore.ph8) v(xadc.xcore.nh8)

* Each trial shifts the first ramp input, -0.375 LSB, by the offset source.
* The searches' breakpoint on TRIAL_END still stands, so each whole
* conversion stops just after its DONE.
echo "* code error records" > code_error.txt
if search_ok eq 1
  alter @vtrial[dc] = 1
  stop when v(edge_end) > 0.8
  while index lt 5
    let upper = uppers[index]
    let edge_trial = 0
    let centre = upper - 32 + offset_estimate
    if index ge 3
      let edge_trial = 1
      let comparison = index - 2
      let centre = thresholds[index - 3] + 1.25
    end
    let low = centre - widths[index]
    let high = centre + widths[index]
    let count = halvings[index] + 2 * edge_trial
    if edge_trial eq 1
      echo "bisecting the window edge of comparison $&comparison"
    else
      echo "bisecting the transition to code $&upper"
    end
    let step = 0
    let below_seen = 0
    let above_seen = 0
    while step lt count

      * choose the input
      let confirming = edge_trial * (step ge halvings[index])
      let middle = (low + high) / 2
      if confirming eq 1
        let middle = low * (step eq halvings[index]) + high * (step gt halvings[index])
      end
      let shift = middle + 0.375
      alter @voffset[dc] = $&shift
      let level = search_supply * edge_trial * (1 - confirming)
      alter @vedge[dc] = $&level

      * convert, or run to comparison 3
      tran 50p 28n 0 200p
      if (edge_trial eq 1) & (confirming eq 0)
        let edge_time = -1
        meas tran edge_time when v(edge_end)=0.3 rise=1
        if edge_time lt 0
          echo "error: the trial at $&middle LSB did not reach comparison 3"
          let search_ok = 0
          break
        end
        let early_level = -1
        let above_level = -1
        let below_level = -1
        if comparison eq 1
          meas tran above_level find v(xadc.xcore.ph16) at=$&edge_time
          meas tran below_level find v(xadc.xcore.nh16) at=$&edge_time
        else
          meas tran above_level find v(xadc.xcore.ph8) at=$&edge_time
          meas tran below_level find v(xadc.xcore.nh8) at=$&edge_time
        end
        meas tran early_level find v(xadc.xcore.xlogic.flag_early_b) at=$&edge_time
        if (early_level lt -0.5) | (above_level lt -0.5) | (below_level lt -0.5)
          echo "error: the early flag or DAC controls of the trial at $&middle LSB were not measured"
          let search_ok = 0
          break
        end
        let flagged = early_level lt search_half
        let decisions = (above_level gt search_half) + (below_level gt search_half)
        echo "edge $&comparison $&middle $&flagged $&decisions" >> code_error.txt
        echo "input $&middle LSB: comparison $&comparison flagged $&flagged, $&decisions of 2 controls of its bit high"

        * narrow the bracket on the flag
        if flagged eq 1
          let low = middle
          let below_seen = 1
        else
          let high = middle
          let above_seen = 1
        end
      else
        let done_time = -1
        meas tran done_time when v(done)=$&search_half rise=1
        if done_time lt 0
          echo "error: the conversion at $&middle LSB gave no DONE"
          let search_ok = 0
          break
        end

        * read the code and FLAG after DONE
        let read_time = done_time + 0.2e-9
        let bit5 = -1
        let bit4 = -1
        let bit3 = -1
        let bit2 = -1
        let bit1 = -1
        let bit0 = -1
        let flag_level = -1
        meas tran bit5 find v(dout5) at=$&read_time
        meas tran bit4 find v(dout4) at=$&read_time
        meas tran bit3 find v(dout3) at=$&read_time
        meas tran bit2 find v(dout2) at=$&read_time
        meas tran bit1 find v(dout1) at=$&read_time
        meas tran bit0 find v(dout0) at=$&read_time
        meas tran flag_level find v(flag) at=$&read_time
        if (bit5 lt -0.5) | (bit4 lt -0.5) | (bit3 lt -0.5) | (bit2 lt -0.5) | (bit1 lt -0.5) | (bit0 lt -0.5) | (flag_level lt -0.5)
          echo "error: the code or FLAG of the conversion at $&middle LSB was not measured"
          let search_ok = 0
          break
        end
        let code = (bit5 gt search_half) * 32 + (bit4 gt search_half) * 16 + (bit3 gt search_half) * 8
        let code = code + (bit2 gt search_half) * 4 + (bit1 gt search_half) * 2 + (bit0 gt search_half)
        let flag_bit = flag_level gt search_half
        echo "conversion $&middle $&code $&flag_bit" >> code_error.txt
        echo "input $&middle LSB gives code $&code"

        * narrow the bracket on the code
        if confirming eq 0
          if code ge upper
            let high = middle
            let above_seen = 1
          else
            let low = middle
            let below_seen = 1
          end
        end
      end
      let step = step + 1
    end
    if search_ok eq 0
      break
    end

    * keep the transition or window edge
    let transition = (low + high) / 2
    if (below_seen eq 0) | (above_seen eq 0)
      echo "error: the transition to code $&upper lies outside its bracket"
      let search_ok = 0
      break
    end
    if edge_trial eq 1
      echo "window_edge $&comparison $&transition" >> code_error.txt
    else
      echo "transition $&upper $&transition" >> code_error.txt
    end
    if index eq 0
      let offset_estimate = transition
      let thresholds[0] = transition
    end
    if index eq 1
      let thresholds[1] = transition
    end
    let index = index + 1
  end
  alter @vedge[dc] = 0

  * run the fine ramps unless a bisection failed
  alter @vtrial[dc] = 0
  if search_ok eq 1
    alter @voffset[dc] = 0
    save v(clk) v(stair) v(exact)
    echo "running the fine ramps"
    tran 50p 153n 0 200p
    set wr_singlescale
    set wr_vecnames
    wrdata code_error.dat v(clk) v(done) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
    + v(flag) v(stair) v(exact)
  end
end
.endc

.end
