Comparator decision time at 1 LSB

* Supplies
vdd vdd 0 {vdd}

* Clock through a kit buffer, rising at 1 ns after a reset phase
vclock clock_source 0 pulse(0 {vdd} 1n 50p 50p 2n 4n)
xclock clock_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* Comparator at +1 LSB on top-plate loads, loaded by a flag latch
vinp_positive inp_positive_source 0 {vcm+15.625m}
vinn_positive inn_positive_source 0 {vcm-15.625m}
rinp_positive inp_positive_source inp_positive 50
rinn_positive inn_positive_source inn_positive 50
ctopp_positive inp_positive 0 0.65p
ctopn_positive inn_positive 0 0.65p
xpositive inp_positive inn_positive clk outp_positive outn_positive rdy_positive vdd 0 comparator
coutp_positive outp_positive 0 10f
coutn_positive outn_positive 0 10f
xflag_positive rdy_positive 0 ready_positive late_positive vdd 0 flag_latch
cready_positive ready_positive 0 15f
clate_positive late_positive 0 15f

* Comparator at -1 LSB, the same
vinp_negative inp_negative_source 0 {vcm-15.625m}
vinn_negative inn_negative_source 0 {vcm+15.625m}
rinp_negative inp_negative_source inp_negative 50
rinn_negative inn_negative_source inn_negative 50
ctopp_negative inp_negative 0 0.65p
ctopn_negative inn_negative 0 0.65p
xnegative inp_negative inn_negative clk outp_negative outn_negative rdy_negative vdd 0 comparator
coutp_negative outp_negative 0 10f
coutn_negative outn_negative 0 10f
xflag_negative rdy_negative 0 ready_negative late_negative vdd 0 flag_latch
cready_negative ready_negative 0 15f
clate_negative late_negative 0 15f

.control
set num_threads=1
save vdd clk rdy_positive rdy_negative outp_positive outn_positive outp_negative outn_negative
echo "progress: one transient of both comparators"
tran 2p 2.5n

* Measure both signs at half the supply
let supply = -1
meas tran supply find v(vdd) at=0.5n
let half = supply / 2
let positive = -1
let negative = -1
let high_positive = -9
let low_positive = -9
let high_negative = -9
let low_negative = -9
meas tran positive trig v(clk) val=$&half rise=1 targ v(rdy_positive) val=$&half rise=1
meas tran negative trig v(clk) val=$&half rise=1 targ v(rdy_negative) val=$&half rise=1
meas tran high_positive find v(outp_positive) at=2.4n
meas tran low_positive find v(outn_positive) at=2.4n
meas tran high_negative find v(outn_negative) at=2.4n
meas tran low_negative find v(outp_negative) at=2.4n

* Check the decisions
let right = 1
if supply <= 0
  let right = 0
end
if high_positive < half | low_positive > half | low_positive < -1
  let right = 0
end
if high_negative < half | low_negative > half | low_negative < -1
  let right = 0
end

if positive <= 0 | negative <= 0 | right = 0
  echo "error: a decision is missing or wrong, positive $&positive s, negative $&negative s"
  echo "decision_1lsb_ps = -1"
else
  let decision_positive_ps = positive * 1e12
  let decision_negative_ps = negative * 1e12
  let decision_1lsb_ps = decision_positive_ps
  if decision_negative_ps > decision_1lsb_ps
    let decision_1lsb_ps = decision_negative_ps
  end
  echo "decision_positive_ps = $&decision_positive_ps"
  echo "decision_negative_ps = $&decision_negative_ps"
  echo "decision_1lsb_ps = $&decision_1lsb_ps"
end
rusage all
.endc
.end
