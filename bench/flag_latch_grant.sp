Flag latch grant time

* RDY leads CLKD by 20 ps, near a tie, where the latch's own regeneration
* sets the grant time.
.param lead=20p

* Supplies
vdd vdd 0 {vdd}

* Inputs through kit buffers, as from the comparator and the delay line
vrdy_source rdy_source 0 pulse(0 {vdd} 0.5n 50p 50p 2n 6n)
vclkd_source clkd_source 0 pulse(0 {vdd} {0.5n + lead} 50p 50p 2n 6n)
xrdy_buffer rdy_source 0 0 vdd vdd rdy sky130_fd_sc_hd__buf_2
xclkd_buffer clkd_source 0 0 vdd vdd clkd sky130_fd_sc_hd__buf_2

* Flag latch loaded by the SAR logic
xflag rdy clkd ready late vdd 0 flag_latch
cready ready 0 15f
clate late 0 15f

.control
set num_threads=1
save vdd rdy clkd ready late

* run
tran 1p 3n
rusage all

* measure the grant from the earlier input
let supply = -1
meas tran supply find v(vdd) at=0.1n
let half = supply / 2
let grant = -1
let lead_measured = -1
let late_peak = -1
meas tran grant trig v(rdy) val=$&half rise=1 targ v(ready) val=$&half rise=1
meas tran lead_measured trig v(rdy) val=$&half rise=1 targ v(clkd) val=$&half rise=1
meas tran late_peak max v(late) from=0.5n to=2.5n
echo "progress: RDY leads CLKD by $&lead_measured s at the latch inputs"

* check the measures and the grant
if supply <= 0 | grant <= 0 | lead_measured <= 0 | late_peak < 0
  echo "error: a grant measure failed"
else
  if late_peak > half
    echo "error: LATE rose to $&late_peak V, the grant went to CLKD"
  else
    let grant_ps = grant * 1e12
    echo "grant_ps = $&grant_ps"
  end
end
.endc
.end
