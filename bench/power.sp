OSTRA active power on a sine

* A -1 dBFS sine at 5 MHz gives 8 distinct samples at 40 MS/s, with the
* dither on and its bit changed in some periods and held in others. Power is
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
vdither dither_source 0 pwl(0 0 31n 0 31.1n {vdd} 56n {vdd} 56.1n 0 81n 0 81.1n {vdd})

.control
set num_threads=1
if search_ok eq 1
  save v(clk) i(vdd) i(vreference) v(done) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
  save v(flag) v(stair) v(exact)
  echo "running 5 conversions"
  tran 50p 131n 0 200p
  set wr_singlescale
  set wr_vecnames
  wrdata power.dat v(clk) i(vdd) i(vreference) v(done) v(dout5) v(dout4) v(dout3) v(dout2)
  + v(dout1) v(dout0) v(flag) v(stair) v(exact)
end
.endc

.end
