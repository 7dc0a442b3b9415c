* Converter fixture

* The including deck defines the sources stair (input in LSB), offset (LSB
* added to it), clock_source, reset_source, pd_source, cal_en_source and
* dither_en_source. LOAD stays high, so the delay code is the one that the
* code sources load, and the controller's LFSR gives the dither bit.
* Stimulus buffers run from vdd_bench,
* so the macro's VDD pin carries the macro's current alone. While the source
* searching is high, the input comes from the source search (in LSB) instead
* of the staircase, and PD and dither are held off.

* supplies
vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
vss vss 0 0
vreference reference_source 0 {vref}
rreference reference_source vref 5
vref_bench vref_bench 0 {vref}

* search input, set by the searches
vsearching searching 0 0
vsearch search 0 0

* differential input through the source impedance
binput_p input_source_p 0 v = {vcm} + {vref/64} * (v(searching) > {vdd/2} ? v(search) : v(stair) + v(offset))
binput_n input_source_n 0 v = {vcm} - {vref/64} * (v(searching) > {vdd/2} ? v(search) : v(stair) + v(offset))
rinput_p input_source_p inp 50
rinput_n input_source_n inn 50

* clock and controls through kit buffers
xclock clock_source vss vss vdd_bench vdd_bench clk sky130_fd_sc_hd__buf_2
xreset reset_source vss vss vdd_bench vdd_bench rst_n sky130_fd_sc_hd__buf_2
xpd searching pd_source vss vss vdd_bench vdd_bench pd sky130_fd_sc_hd__and2b_2
xcal_en cal_en_source vss vss vdd_bench vdd_bench cal_en sky130_fd_sc_hd__buf_2
xdither_en searching dither_en_source vss vss vdd_bench vdd_bench dither_en sky130_fd_sc_hd__and2b_2

* delay code, set by the search and loaded
vload load_source 0 {vdd}
xload load_source vss vss vdd_bench vdd_bench load sky130_fd_sc_hd__buf_2
vcode5 code_source5 0 0
vcode4 code_source4 0 0
vcode3 code_source3 0 0
vcode2 code_source2 0 0
vcode1 code_source1 0 0
vcode0 code_source0 0 0
xcode5 code_source5 vss vss vdd_bench vdd_bench load_code5 sky130_fd_sc_hd__buf_2
xcode4 code_source4 vss vss vdd_bench vdd_bench load_code4 sky130_fd_sc_hd__buf_2
xcode3 code_source3 vss vss vdd_bench vdd_bench load_code3 sky130_fd_sc_hd__buf_2
xcode2 code_source2 vss vss vdd_bench vdd_bench load_code2 sky130_fd_sc_hd__buf_2
xcode1 code_source1 vss vss vdd_bench vdd_bench load_code1 sky130_fd_sc_hd__buf_2
xcode0 code_source0 vss vss vdd_bench vdd_bench load_code0 sky130_fd_sc_hd__buf_2

* converter
xadc vdd vss vref inp inn clk pd rst_n cal_en dither_en
+ load load_code5 load_code4 load_code3 load_code2 load_code1 load_code0
+ dout5 dout4 dout3 dout2 dout1 dout0 done flag flag_early code5 code4 code3 code2 code1 code0
+ ostra_adc

* trial end
* A trial stops its transient once TRIAL_END passes 0.8 V, about 0.6 ns after
* DONE rises, so that the code and FLAG have been registered. The trial source
* stays low outside the trials.
vtrial trial 0 0
btrial_done trial_done 0 v = v(trial) * (time > 7e-9 ? v(done) : 0)
rtrial_done trial_done trial_end 1k
ctrial_end trial_end 0 1p

* output loads, a 20 fF input each
cload_dout5 dout5 vss 20f
cload_dout4 dout4 vss 20f
cload_dout3 dout3 vss 20f
cload_dout2 dout2 vss 20f
cload_dout1 dout1 vss 20f
cload_dout0 dout0 vss 20f
cload_done done vss 20f
cload_flag flag vss 20f
cload_flag_early flag_early vss 20f
