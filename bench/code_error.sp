OSTRA code error near the mid-scale and quarter-scale transitions

* The signs of comparisons 1, 2 and 5 (codes 31 to 32, 15 to 16 and 33 to
* 34) are bisected to within 100 uV. Then fine ramps of quarter-LSB steps
* cross mid-scale and quarter scale. Every conversion is recorded.

.control
* results kept across analyses
let uppers = vector(3) * 0
let widths = vector(3) * 0
let halvings = vector(3) * 0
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
vdither dither_source 0 0

.control
set num_threads=1

* Transitions to bisect, with the code above each, the half-width of the
* first bracket in LSB and the number of halvings, each ending in a bracket
* of 61 uV. The sign of comparison 1 comes first, centred on the offset
* found by the searches within 0.125 LSB, and gives the offset that centres
* the others. The sign of comparison 5 lies 2 LSB above it. The sign of
* comparison 2 starts 2 LSB wide, because the gain error of the sampling
* switch moves it by up to 0.6 LSB. A bracket whose trials all fall on one
* side did not hold its transition, and the bench then fails.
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

* Each trial shifts the first ramp input, -0.375 LSB, by the offset source
* and converts once. The searches' breakpoint on TRIAL_END still stands, so
* each trial stops just after its DONE.
echo "* code error records" > code_error.txt
if search_ok eq 1
  alter @vtrial[dc] = 1
  while index lt 3
    let upper = uppers[index]
    let centre = upper - 32 + offset_estimate
    let low = centre - widths[index]
    let high = centre + widths[index]
    let count = halvings[index]
    echo "bisecting the transition to code $&upper"
    let step = 0
    let below_seen = 0
    let above_seen = 0
    while step lt count
      let middle = (low + high) / 2
      let shift = middle + 0.375
      alter @voffset[dc] = $&shift
      tran 50p 28n 0 200p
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
      if code ge upper
        let high = middle
        let above_seen = 1
      else
        let low = middle
        let below_seen = 1
      end
      let step = step + 1
    end
    if search_ok eq 0
      break
    end
    let transition = (low + high) / 2
    if (below_seen eq 0) | (above_seen eq 0)
      echo "error: the transition to code $&upper lies outside its bracket"
      let search_ok = 0
    end
    echo "transition $&upper $&transition" >> code_error.txt
    if index eq 0
      let offset_estimate = transition
    end
    let index = index + 1
  end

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
