OSTRA function over the full scale

* The staircase holds 16 conversions, in LSB after offset removal: inputs an
* eighth of an LSB either side of the nominal transitions into codes 63 and 1,
* each pair followed by a step of about 30 LSB to mid-scale, the four codes
* around a last-comparison threshold (marked exact, where code and FLAG must
* both be right), inputs half an LSB either side of the major carries at 16,
* 32 and 48, and both full-scale ends. The exact inputs at 0.5 and 1.5 LSB lie
* either side of the window edge of comparison 1.

.include spice/ostra_core.spice
.include spice/ostra_adc.spice
.include bench/lib/converter.inc
.include bench/lib/searches.inc


* staircase in LSB, changed 2 ns after each sampling edge
vstair stair 0 pwl(
+ 0 0.5
+ 6n 0.5 6.1n 30.875
+ 31n 30.875 31.1n 31.125
+ 56n 31.125 56.1n 1.5
+ 81n 1.5 81.1n -31.125
+ 106n -31.125 106.1n -30.875
+ 131n -30.875 131.1n 2.5
+ 156n 2.5 156.1n 3.5
+ 181n 3.5 181.1n 16.5
+ 206n 16.5 206.1n 15.5
+ 231n 15.5 231.1n -16.5
+ 256n -16.5 256.1n -15.5
+ 281n -15.5 281.1n 31.5
+ 306n 31.5 306.1n -0.5
+ 331n -0.5 331.1n -31.5
+ 356n -31.5 356.1n 0.5
+ )
vexact exact 0 pwl(
+ 0 1
+ 6n 1 6.1n 0
+ 56n 0 56.1n 1
+ 81n 1 81.1n 0
+ 131n 0 131.1n 1
+ 181n 1 181.1n 0
+ 356n 0 356.1n 1
+ )

* offset and controls
voffset offset 0 0
vclock clock_source 0 pulse({vdd} 0 4n 100p 100p 12.4n 25n)
vreset reset_source 0 pwl(0 0 1n 0 1.1n {vdd})
vpd pd_source 0 0
vcal_en cal_en_source 0 0
vdither_en dither_en_source 0 0

.control
set num_threads=1

* Run the staircase with the offset applied, so that the recorded staircase
* is the input after offset removal.
if search_ok eq 1
  alter @voffset[dc] = $&offset_lsb
  save v(clk) v(stair) v(exact) v(flag) v(xadc.xcore.clkc)
  save v(xadc.xcore.ph16) v(xadc.xcore.ph8) v(xadc.xcore.ph4) v(xadc.xcore.ph2)
  save v(xadc.xcore.nh16) v(xadc.xcore.nh8) v(xadc.xcore.nh4) v(xadc.xcore.nh2)
  echo "running the staircase"
  tran 50p 406n 0 200p
  set wr_singlescale
  set wr_vecnames
  wrdata function.dat v(clk) v(done) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
  + v(flag) v(stair) v(exact) v(xadc.xcore.clkc) v(xadc.xcore.ph16) v(xadc.xcore.ph8)
  + v(xadc.xcore.ph4) v(xadc.xcore.ph2) v(xadc.xcore.nh16) v(xadc.xcore.nh8)
  + v(xadc.xcore.nh4) v(xadc.xcore.nh2)
end
.endc

.end
