OSTRA conversion time with a 50% clock

* A full-scale step is followed by an input near a threshold of comparison
* 5, where a late decision ends the slowest cycle, and a step back to full
* scale. The tracking that each next input needs is measured on the top
* plates after DONE.

.include spice/ostra_core.spice
.include spice/ostra_adc.spice
.include bench/lib/converter.inc
.include bench/lib/searches.inc

* inputs in LSB, changed 2 ns after each sampling edge
vstair stair 0 pwl(
+ 0 31.5
+ 6n 31.5 6.1n -31.5
+ 31n -31.5 31.1n 2.0005
+ 56n 2.0005 56.1n 31.5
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
if search_ok eq 1
  save v(clk) v(done) v(stair) v(exact) v(xadc.xcore.topp) v(xadc.xcore.topn)
  echo "running the conversions"
  tran 50p 105n 0 200p
  set wr_singlescale
  set wr_vecnames
  wrdata conversion.dat v(clk) v(done) v(stair) v(exact) v(xadc.xcore.topp) v(xadc.xcore.topn)
end
.endc

.end
