OSTRA active power on a sine

* A -1 dBFS sine at 5 MHz gives 8 distinct samples at 40 MS/s, with the
* dither on and its bit taken from the controller's LFSR. Power is
* averaged over the 4 conversions from the second sampling edge, half a
* period of the sine.

.include spice/ostra_core.spice
.include spice/ostra_adc.spice
.include bench/lib/converter.inc
.include bench/lib/searches.inc

* input and controls
vstair stair 0 sin(0 28.5 5meg)
vexact exact 0 0
voffset offset 0 0
vclock clock_source 0 pulse({vdd} 0 4n 100p 100p 12.4n 25n)
vreset reset_source 0 pwl(0 0 1n 0 1.1n {vdd})
vpd pd_source 0 0
vcal_en cal_en_source 0 0
vdither_en dither_en_source 0 {vdd}

.control
set num_threads=1
if search_ok eq 1

  * Stop just after each DONE to print the conversion, then resume. A
  * breakpoint whose condition still holds stops again at once, so each one
  * is replaced by another that waits for TRIAL_END to fall at the next
  * sampling edge. The last conversion runs on to the end, where the power
  * window closes.
  delete all
  save v(clk) i(vdd) i(vreference) v(done) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
  save v(flag) v(stair) v(exact) v(trial_end)
  alter @vtrial[dc] = 1
  stop when v(trial_end) > 0.8
  echo "running 5 conversions"
  tran 50p 131n 0 200p
  let conversion = 0
  while conversion lt 5
    let conversion = conversion + 1
    let stop_time = time[length(time) - 1]
    if stop_time gt 130e-9
      echo "error: conversion $&conversion gave no DONE"
      let search_ok = 0
      break
    end

    * read the input at the sampling edge and the code after DONE
    let sample_time = -1
    let done_time = -1
    meas tran sample_time when v(clk)=$&search_half fall=$&conversion
    if sample_time lt 0
      echo "error: the sampling edge of conversion $&conversion was not measured"
      let search_ok = 0
      break
    end
    meas tran done_time when v(done)=$&search_half rise=1 td=$&sample_time
    let read_time = done_time + 0.2e-9
    let input = 1e9
    let bit5 = -1
    let bit4 = -1
    let bit3 = -1
    let bit2 = -1
    let bit1 = -1
    let bit0 = -1
    let flag_level = -1
    meas tran input find v(stair) at=$&sample_time
    meas tran bit5 find v(dout5) at=$&read_time
    meas tran bit4 find v(dout4) at=$&read_time
    meas tran bit3 find v(dout3) at=$&read_time
    meas tran bit2 find v(dout2) at=$&read_time
    meas tran bit1 find v(dout1) at=$&read_time
    meas tran bit0 find v(dout0) at=$&read_time
    meas tran flag_level find v(flag) at=$&read_time
    if (done_time lt 0) | (input gt 1e8)
      echo "error: the input or DONE of conversion $&conversion was not measured"
      let search_ok = 0
      break
    end
    if (bit5 lt -0.5) | (bit4 lt -0.5) | (bit3 lt -0.5) | (bit2 lt -0.5) | (bit1 lt -0.5) | (bit0 lt -0.5) | (flag_level lt -0.5)
      echo "error: the code or FLAG of conversion $&conversion was not measured"
      let search_ok = 0
      break
    end
    let code = (bit5 gt search_half) * 32 + (bit4 gt search_half) * 16 + (bit3 gt search_half) * 8
    let code = code + (bit2 gt search_half) * 4 + (bit1 gt search_half) * 2 + (bit0 gt search_half)
    let flag_bit = flag_level gt search_half
    echo "conversion $&conversion: input $&input LSB gives code $&code, FLAG $&flag_bit"

    * resume to the next DONE, or to the end after the last
    delete all
    if conversion lt 5
      stop when v(trial_end) < 0.2
      resume
      let stop_time = time[length(time) - 1]
      if stop_time gt 130e-9
        echo "error: the sampling edge after conversion $&conversion never came"
        let search_ok = 0
        break
      end
      delete all
      stop when v(trial_end) > 0.8
    end
    resume
  end

  * write the run unless a conversion failed
  alter @vtrial[dc] = 0
  if search_ok eq 1
    set wr_singlescale
    set wr_vecnames
    wrdata power.dat v(clk) i(vdd) i(vreference) v(done) v(dout5) v(dout4) v(dout3) v(dout2)
    + v(dout1) v(dout0) v(flag) v(stair) v(exact)
  end
end
.endc

.end
