OSTRA code error near the mid-scale and quarter-scale transitions

* Five transitions are bisected to within 100 uV: the signs of comparisons 1,
* 2 and 5 (codes 31 to 32, 15 to 16 and 33 to 34) and the window edges of
* comparisons 1 and 2 (codes 32 to 33 and 16 to 17), where the ready signal
* and the delayed clock tie in the flag latch. Then fine ramps of quarter-LSB
* steps cross mid-scale and quarter scale. Every conversion is recorded.

.include spice/ostra_core.spice
.include spice/ostra_adc.spice
.include spice/window_replica.spice
.include bench/lib/converter.inc
.include bench/lib/window_search.inc

.csparam supply = {vdd}

* fine ramps in LSB, changed 2 ns after each sampling edge
vstair stair 0 pwl(
+ 0 -2.375
+ 6n -2.375 6.1n -2.125
+ 31n -2.125 31.1n -1.875
+ 56n -1.875 56.1n -1.625
+ 81n -1.625 81.1n -1.375
+ 106n -1.375 106.1n -1.125
+ 131n -1.125 131.1n -0.875
+ 156n -0.875 156.1n -0.625
+ 181n -0.625 181.1n -0.375
+ 206n -0.375 206.1n -0.125
+ 231n -0.125 231.1n 0.125
+ 256n 0.125 256.1n 0.375
+ 281n 0.375 281.1n 0.625
+ 306n 0.625 306.1n 0.875
+ 331n 0.875 331.1n 1.125
+ 356n 1.125 356.1n 1.375
+ 381n 1.375 381.1n 1.625
+ 406n 1.625 406.1n 1.875
+ 431n 1.875 431.1n 2.125
+ 456n 2.125 456.1n 2.375
+ 481n 2.375 481.1n -17.375
+ 506n -17.375 506.1n -17.125
+ 531n -17.125 531.1n -16.875
+ 556n -16.875 556.1n -16.625
+ 581n -16.625 581.1n -16.375
+ 606n -16.375 606.1n -16.125
+ 631n -16.125 631.1n -15.875
+ 656n -15.875 656.1n -15.625
+ 681n -15.625 681.1n -15.375
+ 706n -15.375 706.1n -15.125
+ 731n -15.125 731.1n -14.875
+ 756n -14.875 756.1n -14.625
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
let half = supply / 2

* transitions to bisect: centre in LSB and the code above it
let centres = vector(5) * 0
let uppers = vector(5) * 0
let centres[0] = 0
let uppers[0] = 32
let centres[1] = -16
let uppers[1] = 16
let centres[2] = 2
let uppers[2] = 34
let centres[3] = 1
let uppers[3] = 33
let centres[4] = -15
let uppers[4] = 17

* Each trial shifts the first ramp input, -2.375 LSB, by the offset source
* and converts once. Nine halvings of one LSB leave 61 uV.
save v(done) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(flag)
echo "* code error records" > code_error.txt
let index = 0
if search_ok eq 1
  while index lt 5
    let centre = centres[index]
    let upper = uppers[index]
    let low = centre - 0.5
    let high = centre + 0.5
    echo "bisecting the transition to code $&upper"
    let step = 0
    while step lt 9
      let middle = (low + high) / 2
      let shift = middle + 2.375
      alter @voffset[dc] = $&shift
      tran 20p 28n
      meas tran done_time when v(done)=$&half rise=1
      let read_time = done_time + 0.2e-9
      meas tran bit5 find v(dout5) at=$&read_time
      meas tran bit4 find v(dout4) at=$&read_time
      meas tran bit3 find v(dout3) at=$&read_time
      meas tran bit2 find v(dout2) at=$&read_time
      meas tran bit1 find v(dout1) at=$&read_time
      meas tran bit0 find v(dout0) at=$&read_time
      meas tran flag_level find v(flag) at=$&read_time
      let code = (bit5 gt half) * 32 + (bit4 gt half) * 16 + (bit3 gt half) * 8
      let code = code + (bit2 gt half) * 4 + (bit1 gt half) * 2 + (bit0 gt half)
      let flag_bit = flag_level gt half
      echo "conversion $&middle $&code $&flag_bit" >> code_error.txt
      echo "input $&middle LSB gives code $&code"
      if code ge upper
        let high = middle
      else
        let low = middle
      end
      let step = step + 1
    end
    let transition = (low + high) / 2
    echo "transition $&upper $&transition" >> code_error.txt
    let index = index + 1
  end

  * run the fine ramps
  alter @voffset[dc] = 0
  save v(clk) v(stair) v(exact)
  echo "running the fine ramps"
  tran 20p 803n
  set wr_singlescale
  set wr_vecnames
  wrdata code_error.dat v(clk) v(done) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
  + v(flag) v(stair) v(exact)
end
.endc

.end
