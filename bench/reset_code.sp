OSTRA full-scale ends at the reset delay code

* LOAD and CAL_EN are held low, so that the converter runs at the delay code
* that its calibration controller takes at RST_N and then holds. The offset
* is bisected at that code as the searches do, and eight DC inputs, in LSB
* after offset removal, are then converted in one transient. Near the
* full-scale ends, the first four lie a quarter of an LSB above the
* transitions into codes 62 and 58 and an eighth of an LSB below those out of
* codes 1 and 5. The last four lie an eighth of an LSB either side of the
* thresholds of comparison 4 at +28 and -28 LSB.

* The controller's outputs start at code 0 at the operating point, and VBN
* then needs about 20 ns to settle to the reset code. The clock's first
* falling edge therefore comes at 29 ns, in the offset trials too.

.control
set num_threads=1

* Hold LOAD low, so that the delay code is the controller's own.
alter @vload[dc] = 0

* Run the offset search alone, sampling at 29 ns.
set offset_search_alone
set search_sample_time = 29e-9
.endc

.include spice/ostra_core.spice
.include spice/ostra_adc.spice
.include bench/lib/converter.inc
.include bench/lib/searches.inc

* inputs in LSB, changed 2 ns after each sampling edge
vstair stair 0 pwl(
+ 0 30.25
+ 31n 30.25 31.1n 26.25
+ 56n 26.25 56.1n -30.125
+ 81n -30.125 81.1n -26.125
+ 106n -26.125 106.1n 28.125
+ 131n 28.125 131.1n 27.875
+ 156n 27.875 156.1n -28.125
+ 181n -28.125 181.1n -27.875
+ )
vexact exact 0 0

* offset and controls
voffset offset 0 0
vclock clock_source 0 pulse({vdd} 0 29n 100p 100p 12.4n 25n)
vreset reset_source 0 pwl(0 0 1n 0 1.1n {vdd})
vpd pd_source 0 0
vcal_en cal_en_source 0 0
vdither_en dither_en_source 0 0

.control

* Convert the inputs with the offset applied, so that the recorded input is
* the input after offset removal.
if search_ok eq 1
  alter @voffset[dc] = $&offset_lsb
  save v(clk) v(stair) v(exact) v(flag) v(xadc.xcore.clkc)
  save v(xadc.xcore.ph16) v(xadc.xcore.ph8) v(xadc.xcore.ph4) v(xadc.xcore.ph2)
  save v(xadc.xcore.nh16) v(xadc.xcore.nh8) v(xadc.xcore.nh4) v(xadc.xcore.nh2)
  save v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xadc.xcore.vbn)
  echo "converting 8 inputs at the reset delay code"
  tran 50p 231n 0 200p
  rusage all

  * read the delay code and VBN at each sampling edge
  let conversion = 0
  let first_code = -1
  while conversion lt 8
    let conversion = conversion + 1
    let sample_time = -1
    meas tran sample_time when v(clk)=$&search_half fall=$&conversion
    if sample_time lt 0
      echo "error: the sampling edge of conversion $&conversion was not measured"
      let search_ok = 0
      break
    end
    let bit5 = -1
    let bit4 = -1
    let bit3 = -1
    let bit2 = -1
    let bit1 = -1
    let bit0 = -1
    let bias = -1
    meas tran bit5 find v(code5) at=$&sample_time
    meas tran bit4 find v(code4) at=$&sample_time
    meas tran bit3 find v(code3) at=$&sample_time
    meas tran bit2 find v(code2) at=$&sample_time
    meas tran bit1 find v(code1) at=$&sample_time
    meas tran bit0 find v(code0) at=$&sample_time
    meas tran bias find v(xadc.xcore.vbn) at=$&sample_time
    if (bit5 lt -0.5) | (bit4 lt -0.5) | (bit3 lt -0.5) | (bit2 lt -0.5) | (bit1 lt -0.5) | (bit0 lt -0.5) | (bias lt -0.5)
      echo "error: the delay code or VBN of conversion $&conversion was not measured"
      let search_ok = 0
      break
    end
    let delay_code = (bit5 gt search_half) * 32 + (bit4 gt search_half) * 16 + (bit3 gt search_half) * 8
    let delay_code = delay_code + (bit2 gt search_half) * 4 + (bit1 gt search_half) * 2 + (bit0 gt search_half)
    echo "conversion $&conversion at $&sample_time s: delay code $&delay_code, VBN $&bias V"
    if first_code lt 0
      let first_code = delay_code
    end
    if delay_code ne first_code
      echo "error: the delay code moved from $&first_code to $&delay_code"
      let search_ok = 0
      break
    end
  end

  * Write the conversions only at one steady delay code, so that the report
  * fails on a missing file otherwise.
  if search_ok eq 1
    echo "delay_code = $&first_code"
    set wr_singlescale
    set wr_vecnames
    wrdata reset_code.dat v(clk) v(done) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
    + v(flag) v(stair) v(exact) v(xadc.xcore.clkc) v(xadc.xcore.ph16) v(xadc.xcore.ph8)
    + v(xadc.xcore.ph4) v(xadc.xcore.ph2) v(xadc.xcore.nh16) v(xadc.xcore.nh8)
    + v(xadc.xcore.nh4) v(xadc.xcore.nh2)
  end
end
.endc

.end
