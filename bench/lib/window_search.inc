* Delay code search on a second instance

* ngspice keeps a vector across analyses only if it was made before the
* first one, so this search must run first, and a deck that keeps results of
* its own declares them in a control block above this include.

* The replica of comparator, flag latch, delay line and bias DAC sees +1 LSB
* on its first comparison and -1 LSB on its second. A flag on either means
* the window is still wider than 1 LSB, so the trial bit stays set. The race
* between ready and delayed clock is decided within a few picoseconds, and
* the configuration's truncation error setting keeps it as accurate here as
* in the converter.

.csparam search_supply = {vdd}

* replica inputs through the source impedance
vreplica_p replica_source_p 0 pwl(0 {vcm+vref/64} 1.8n {vcm+vref/64} 1.85n {vcm-vref/64})
vreplica_n replica_source_n 0 pwl(0 {vcm-vref/64} 1.8n {vcm-vref/64} 1.85n {vcm+vref/64})
rreplica_p replica_source_p replica_inp 50
rreplica_n replica_source_n replica_inn 50

* replica clock and controls through kit buffers
vreplica_clock replica_clock_source 0 pwl(0 0 0.5n 0 0.55n {vdd} 1.7n {vdd} 1.75n 0 2.2n 0 2.25n {vdd} 3.4n {vdd} 3.45n 0)
xreplica_clock replica_clock_source vss vss vdd_bench vdd_bench replica_clock sky130_fd_sc_hd__buf_2
vsearch5 search_code5 0 0
vsearch4 search_code4 0 0
vsearch3 search_code3 0 0
vsearch2 search_code2 0 0
vsearch1 search_code1 0 0
vsearch0 search_code0 0 0
xsearch5 search_code5 vss vss vdd_bench vdd_bench replica_code5 sky130_fd_sc_hd__buf_2
xsearch4 search_code4 vss vss vdd_bench vdd_bench replica_code4 sky130_fd_sc_hd__buf_2
xsearch3 search_code3 vss vss vdd_bench vdd_bench replica_code3 sky130_fd_sc_hd__buf_2
xsearch2 search_code2 vss vss vdd_bench vdd_bench replica_code2 sky130_fd_sc_hd__buf_2
xsearch1 search_code1 vss vss vdd_bench vdd_bench replica_code1 sky130_fd_sc_hd__buf_2
xsearch0 search_code0 vss vss vdd_bench vdd_bench replica_code0 sky130_fd_sc_hd__buf_2
xreplica_pd vss vss vss vdd_bench vdd_bench replica_pd sky130_fd_sc_hd__buf_2

xreplica replica_inp replica_inn replica_clock replica_code5 replica_code4 replica_code3
+ replica_code2 replica_code1 replica_code0 replica_pd replica_ready replica_late vref_bench vdd_bench vss
+ window_replica

.control
set num_threads=1
let search_half = search_supply / 2
let search_ok = 1
let window_code = 0
let weight = 32
let bit = 5
let level = 0
save v(replica_late)
echo "searching the delay code"
while bit ge 0
  let trial = window_code + weight

  * apply the trial code
  let level = search_supply * (floor(trial / 32) - 2 * floor(trial / 64))
  alter @vsearch5[dc] = $&level
  let level = search_supply * (floor(trial / 16) - 2 * floor(trial / 32))
  alter @vsearch4[dc] = $&level
  let level = search_supply * (floor(trial / 8) - 2 * floor(trial / 16))
  alter @vsearch3[dc] = $&level
  let level = search_supply * (floor(trial / 4) - 2 * floor(trial / 8))
  alter @vsearch2[dc] = $&level
  let level = search_supply * (floor(trial / 2) - 2 * floor(trial / 4))
  alter @vsearch1[dc] = $&level
  let level = search_supply * (floor(trial / 1) - 2 * floor(trial / 2))
  alter @vsearch0[dc] = $&level

  tran 50p 3.5n 0 200p
  let late_above = -1
  let late_below = -1
  meas tran late_above max v(replica_late) from=0.5n to=1.8n
  meas tran late_below max v(replica_late) from=2.2n to=3.5n
  if (late_above lt 0) | (late_below lt 0)
    echo "error: the flag of trial code $&trial was not measured"
    let search_ok = 0
  end
  if (late_above gt search_half) | (late_below gt search_half)
    let window_code = trial
  end
  echo "trial code $&trial: flag at +1 LSB $&late_above V, at -1 LSB $&late_below V"
  let weight = weight / 2
  let bit = bit - 1
end

if (window_code = 0) | (window_code = 63)
  echo "error: the delay code search ended at code $&window_code"
  let search_ok = 0
end
echo "window_code = $&window_code"

* apply the code to the converter and release it
let level = search_supply * (floor(window_code / 32) - 2 * floor(window_code / 64))
alter @vcode5[dc] = $&level
let level = search_supply * (floor(window_code / 16) - 2 * floor(window_code / 32))
alter @vcode4[dc] = $&level
let level = search_supply * (floor(window_code / 8) - 2 * floor(window_code / 16))
alter @vcode3[dc] = $&level
let level = search_supply * (floor(window_code / 4) - 2 * floor(window_code / 8))
alter @vcode2[dc] = $&level
let level = search_supply * (floor(window_code / 2) - 2 * floor(window_code / 4))
alter @vcode1[dc] = $&level
let level = search_supply * (floor(window_code / 1) - 2 * floor(window_code / 2))
alter @vcode0[dc] = $&level
alter @vrelease[dc] = $&search_supply
.endc
