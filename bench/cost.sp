OSTRA simulation cost of one conversion

* One conversion of +0.5 LSB at delay code 32, without searches, in a 29 ns
* transient. ngspice's resource report at the end gives the expansion,
* parsing and analysis times that the README quotes.

.include spice/ostra_core.spice
.include spice/ostra_adc.spice
.include bench/lib/converter.inc

.csparam supply = {vdd}

* input and controls
vstair stair 0 0.5
voffset offset 0 0
vclock clock_source 0 pulse({vdd} 0 4n 100p 100p 12.4n 25n)
vreset reset_source 0 pwl(0 0 1n 0 1.1n {vdd})
vpd pd_source 0 0
vcal_en cal_en_source 0 0
vdither_en dither_en_source 0 0

.control
set num_threads=1
alter @vcode5[dc] = $&supply
save v(clk) v(done)
echo "converting once"
tran 50p 29n 0 200p
let half = supply / 2
let clock_time = -1
let done_time = -1
meas tran clock_time when v(clk)=$&half fall=1
meas tran done_time when v(done)=$&half rise=1 td=5n
if (clock_time lt 0) | (done_time lt 0)
  echo "error: the conversion gave no sampling edge or no DONE"
else
  let clk_to_done_ns = (done_time - clock_time) * 1e9
  echo "clk_to_done_ns = $&clk_to_done_ns"
end
rusage all
.endc

.end
