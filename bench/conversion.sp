OSTRA conversion time with a 50% clock

* Full-scale steps alternate with the two slowest inputs, in LSB after offset
* removal. At +3 LSB the residue of comparison 5 is +1 LSB, where the code
* search has put the window edge, so RDY and the delayed clock tie and the
* flag latch itself must resolve. At +2.0005 LSB comparison 5 sees a residue
* of half a millivolt, so it is flagged and ends on the hold. Each slow input
* is followed by a step of more than 30 LSB, and the tracking that each next
* input needs is measured on the top plates after DONE.

.include spice/ostra_core.spice
.include spice/ostra_adc.spice
.include bench/lib/converter.inc
.include bench/lib/searches.inc

* inputs in LSB, changed 2 ns after each sampling edge
vstair stair 0 pwl(
+ 0 31.5
+ 6n 31.5 6.1n -31.5
+ 31n -31.5 31.1n 3
+ 56n 3 56.1n -31.5
+ 81n -31.5 81.1n 2.0005
+ 106n 2.0005 106.1n 31.5
+ )
vexact exact 0 0

* offset and controls
voffset offset 0 0
vclock clock_source 0 pulse({vdd} 0 4n 100p 100p 12.4n 25n)
vreset reset_source 0 pwl(0 0 1n 0 1.1n {vdd})
vpd pd_source 0 0
vcal_en cal_en_source 0 0
vdither_en dither_en_source 0 0

.control
set num_threads=1
if search_ok eq 1
  alter @voffset[dc] = $&offset_lsb
  save v(clk) v(done) v(stair) v(exact) v(xadc.xcore.topp) v(xadc.xcore.topn)
  echo "running the conversions"
  tran 50p 155n 0 200p
  set wr_singlescale
  set wr_vecnames
  wrdata conversion.dat v(clk) v(done) v(stair) v(exact) v(xadc.xcore.topp) v(xadc.xcore.topn)
end
.endc

.end
