Delay line delay at code 32

* Bias DAC and flag latch from their schematics
.include $ROOT/build/xschem/bias_dac.spice
.include $ROOT/build/xschem/flag_latch.spice

* Supplies
vdd vdd 0 {vdd}
vref vref 0 {vref}

* Clock through a kit buffer, as in the core
vclock_source clock_source 0 pulse(0 {vdd} 0.3n 50p 50p 1.6n 4n)
xclock_buffer clock_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* Code 32 through kit buffers
vcode_high code_high 0 {vdd}
xcode5 code_high 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_2
xcode4 0 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
xcode3 0 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xcode2 0 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xcode1 0 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xcode0 0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xbias code5 code4 code3 code2 code1 code0 0 vbn vref vdd 0 bias_dac

* Delay line loaded by the flag latch and the SAR logic behind it
xdelay clk vbn clkd vdd 0 delay_line
xflag 0 clkd ready late vdd 0 flag_latch
cready ready 0 15f
clate late 0 15f

.control
set num_threads=1
save vdd clk clkd vbn

* run
tran 1p 1.9n
rusage all

* measure the delay
let supply = -1
let delay = -1
let bias = -1
meas tran supply find v(vdd) at=0.1n
let half = supply / 2
meas tran delay trig v(clk) val=$&half rise=1 targ v(clkd) val=$&half rise=1
meas tran bias find v(vbn) at=0.2n
echo "progress: VBN $&bias V at code 32"

* check the measures
if supply <= 0 | delay <= 0 | bias <= 0
  echo "error: a delay measure failed"
else
  let delay_ps = delay * 1e12
  echo "delay_ps = $&delay_ps"
end
.endc
.end
