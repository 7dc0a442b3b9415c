OSTRA power-down current with the clock running

* Two conversions run before PD rises in the middle of the third. The
* current is averaged over four clock periods once the bias has turned off.
* The figure does not depend on the window, so the delay code is held at
* mid-range and no search runs.

.include spice/ostra_core.spice
.include spice/ostra_adc.spice
.include bench/lib/converter.inc

.csparam supply = {vdd}

* input and controls
vstair stair 0 0.5
voffset offset 0 0
vclock clock_source 0 pulse({vdd} 0 4n 100p 100p 12.4n 25n)
vreset reset_source 0 pwl(0 0 1n 0 1.1n {vdd})
vpd pd_source 0 pwl(0 0 58n 0 58.1n {vdd})
vcal_en cal_en_source 0 0
vdither_en dither_en_source 0 0

.control
set num_threads=1
alter @vcode5[dc] = $&supply
save v(clk) i(vdd) i(vreference)
echo "running into power-down"
tran 50p 310n 0 200p
set wr_singlescale
set wr_vecnames
wrdata powerdown.dat v(clk) i(vdd) i(vreference)
.endc

.end
