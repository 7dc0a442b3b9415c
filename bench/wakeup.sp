OSTRA wake-up from power-down

* The input cycles through the four codes around the last-comparison
* threshold at +2 LSB (residues of -1.5, -0.5, +0.5 and +1.5 LSB after offset
* removal), where code and FLAG are only right with the delay bias settled.
* PD rises in the middle of a conversion and stays high for 150 to 180 ns,
* several time constants of every bias node, so that each release starts from
* the power-down state. It is released 1 ns before a sampling edge, 7 ns after
* one and 12 ns after one. The clock gate swallows the first three falling
* edges after each release, and two conversions follow.

.include spice/ostra_core.spice
.include spice/ostra_adc.spice
.include bench/lib/converter.inc
.include bench/lib/searches.inc

* input in LSB, stepped 2 ns after each sampling edge
vstair_one stair_one 0 pulse(0 1 31n 100p 100p 24.9n 50n)
vstair_two stair_two 0 pulse(0 2 56n 100p 100p 49.9n 100n)
bstair stair 0 v = 0.5 + v(stair_one) + v(stair_two)
vexact exact 0 1

* offset and controls
voffset offset 0 0
vclock clock_source 0 pulse({vdd} 0 4n 100p 100p 12.4n 25n)
vreset reset_source 0 pwl(0 0 1n 0 1.1n {vdd})
vpd pd_source 0 pwl(0 0 33n 0 33.1n {vdd} 203n {vdd} 203.1n 0
+ 333n 0 333.1n {vdd} 486n {vdd} 486.1n 0 608n 0 608.1n {vdd} 791n {vdd} 791.1n 0)
vcal_en cal_en_source 0 0
vdither_en dither_en_source 0 0

.control
set num_threads=1
if search_ok eq 1
  alter @voffset[dc] = $&offset_lsb
  save v(clk) v(pd) v(done) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
  save v(flag) v(stair) v(exact)
  echo "running three power-down cycles"
  tran 50p 930n 0 200p
  set wr_singlescale
  set wr_vecnames
  wrdata wakeup.dat v(clk) v(pd) v(done) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
  + v(flag) v(stair) v(exact)
end
.endc

.end
