* OSTRA macro

.subckt ostra_adc VDD VSS VREF INP INN CLK PD RST_N CAL_EN DITHER_EN
+ LOAD LOAD_CODE5 LOAD_CODE4 LOAD_CODE3 LOAD_CODE2 LOAD_CODE1 LOAD_CODE0
+ DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE FLAG FLAG_EARLY
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0

xcore VDD VSS VREF INP INN CLK_CORE PD_CORE RST_N_CORE DITHER_CORE DITHER_EN_CORE
+ DCODE5 DCODE4 DCODE3 DCODE2 DCODE1 DCODE0
+ DOUT5_CORE DOUT4_CORE DOUT3_CORE DOUT2_CORE DOUT1_CORE DOUT0_CORE DONE_CORE FLAG_CORE FLAG_EARLY_CORE
+ ostra_core

* Stop the clock at the pin in power-down. Its switching up to the SAR
* logic's own clock gate drew about 2.5 uA at ff with CLK running. The pin gate
* acts half a nanosecond after the logic has seen PD, so that the latch-based
* gate in the SAR logic still decides which edges pass.
xin_pd PD VSS VSS VDD VDD PD_CORE sky130_fd_sc_hd__buf_2
xin_pd_late PD_CORE VSS VSS VDD VDD PD_LATE sky130_fd_sc_hd__dlygate4sd3_1
xin_clk PD_LATE CLK VSS VSS VDD VDD CLK_GATED sky130_fd_sc_hd__and2b_1
xin_clk_drive CLK_GATED VSS VSS VDD VDD CLK_CORE sky130_fd_sc_hd__buf_4
xin_rst_n RST_N VSS VSS VDD VDD RST_N_CORE sky130_fd_sc_hd__buf_2
xin_cal_en CAL_EN VSS VSS VDD VDD CAL_EN_CORE sky130_fd_sc_hd__buf_2
xin_dither_en DITHER_EN VSS VSS VDD VDD DITHER_EN_CORE sky130_fd_sc_hd__buf_2
xin_load LOAD VSS VSS VDD VDD LOAD_CORE sky130_fd_sc_hd__buf_2

* calibration controller
* The controller runs as Verilator code through d_cosim, clocked from DONE
* delayed past the output register. Its inputs enter through bridges of
* 100 ps, its outputs change 300 ps after its clock, about the delay of its
* registers, and they leave through bridges with 100 ps edges into kit cells.
* The digital nets are named event_ because ngspice ignores case, and a
* digital net named like an analog one joins it. One conversion at tt takes
* about 3% more Newton iterations with the controller than without it.
xcal_clock DONE_CORE VSS VSS VDD VDD CAL_CLOCK sky130_fd_sc_hd__dlygate4sd3_1
acal_inputs [CAL_CLOCK RST_N_CORE PD_CORE CAL_EN_CORE LOAD_CORE
+ LOAD_CODE5 LOAD_CODE4 LOAD_CODE3 LOAD_CODE2 LOAD_CODE1 LOAD_CODE0
+ DOUT5_CORE DOUT4_CORE DOUT3_CORE DOUT2_CORE DOUT1_CORE DOUT0_CORE FLAG_CORE FLAG_EARLY_CORE]
+ [event_clock event_rst_n event_pd event_cal_en event_load
+ event_load5 event_load4 event_load3 event_load2 event_load1 event_load0
+ event_dout5 event_dout4 event_dout3 event_dout2 event_dout1 event_dout0 event_flag event_flag_early]
+ ostra_cal_input
acal [event_clock event_rst_n event_pd event_cal_en event_load
+ event_load5 event_load4 event_load3 event_load2 event_load1 event_load0
+ event_dout5 event_dout4 event_dout3 event_dout2 event_dout1 event_dout0 event_flag event_flag_early]
+ [event_code5 event_code4 event_code3 event_code2 event_code1 event_code0 event_dither] ostra_cal_logic
acal_outputs [event_code5 event_code4 event_code3 event_code2 event_code1 event_code0 event_dither]
+ [CAL_CODE5 CAL_CODE4 CAL_CODE3 CAL_CODE2 CAL_CODE1 CAL_CODE0 CAL_DITHER] ostra_cal_output
.model ostra_cal_input adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=100p fall_delay=100p)
.model ostra_cal_logic d_cosim(simulation="$ROOT/build/cosim/ostra_cal.so" delay=300p)
.model ostra_cal_output dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* Repeat the controller's load multiplexer in kit cells. d_cosim starts its
* outputs at 0 and does not evaluate at the operating point, so a run that
* starts with LOAD high would otherwise begin at code 0 and need about 40 ns
* for VBN to settle to the loaded code.
xcal_mux5 CAL_CODE5 LOAD_CODE5 LOAD_CORE VSS VSS VDD VDD DCODE5 sky130_fd_sc_hd__mux2_1
xcal_mux4 CAL_CODE4 LOAD_CODE4 LOAD_CORE VSS VSS VDD VDD DCODE4 sky130_fd_sc_hd__mux2_1
xcal_mux3 CAL_CODE3 LOAD_CODE3 LOAD_CORE VSS VSS VDD VDD DCODE3 sky130_fd_sc_hd__mux2_1
xcal_mux2 CAL_CODE2 LOAD_CODE2 LOAD_CORE VSS VSS VDD VDD DCODE2 sky130_fd_sc_hd__mux2_1
xcal_mux1 CAL_CODE1 LOAD_CODE1 LOAD_CORE VSS VSS VDD VDD DCODE1 sky130_fd_sc_hd__mux2_1
xcal_mux0 CAL_CODE0 LOAD_CODE0 LOAD_CORE VSS VSS VDD VDD DCODE0 sky130_fd_sc_hd__mux2_1
xcal_dither CAL_DITHER VSS VSS VDD VDD DITHER_CORE sky130_fd_sc_hd__buf_2

* output buffers
xout_dout5 DOUT5_CORE VSS VSS VDD VDD DOUT5 sky130_fd_sc_hd__buf_2
xout_dout4 DOUT4_CORE VSS VSS VDD VDD DOUT4 sky130_fd_sc_hd__buf_2
xout_dout3 DOUT3_CORE VSS VSS VDD VDD DOUT3 sky130_fd_sc_hd__buf_2
xout_dout2 DOUT2_CORE VSS VSS VDD VDD DOUT2 sky130_fd_sc_hd__buf_2
xout_dout1 DOUT1_CORE VSS VSS VDD VDD DOUT1 sky130_fd_sc_hd__buf_2
xout_dout0 DOUT0_CORE VSS VSS VDD VDD DOUT0 sky130_fd_sc_hd__buf_2
xout_done DONE_CORE VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2
xout_flag FLAG_CORE VSS VSS VDD VDD FLAG sky130_fd_sc_hd__buf_2
xout_flag_early FLAG_EARLY_CORE VSS VSS VDD VDD FLAG_EARLY sky130_fd_sc_hd__buf_2
xout_code5 DCODE5 VSS VSS VDD VDD CODE5 sky130_fd_sc_hd__buf_2
xout_code4 DCODE4 VSS VSS VDD VDD CODE4 sky130_fd_sc_hd__buf_2
xout_code3 DCODE3 VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__buf_2
xout_code2 DCODE2 VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_2
xout_code1 DCODE1 VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_2
xout_code0 DCODE0 VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_2

* clock route from the pad side to the SAR logic, 150 um
cw_clk CLK_CORE VSS 15f

* control routes, 100 um each
cw_pd PD_CORE VSS 10f
cw_rst_n RST_N_CORE VSS 10f
cw_cal_en CAL_EN_CORE VSS 10f
cw_load LOAD_CORE VSS 10f
cw_dither_en DITHER_EN_CORE VSS 10f
cw_dither DITHER_CORE VSS 10f

* result routes, 100 um each
cw_dout5 DOUT5_CORE VSS 10f
cw_dout4 DOUT4_CORE VSS 10f
cw_dout3 DOUT3_CORE VSS 10f
cw_dout2 DOUT2_CORE VSS 10f
cw_dout1 DOUT1_CORE VSS 10f
cw_dout0 DOUT0_CORE VSS 10f
cw_done DONE_CORE VSS 10f
cw_flag FLAG_CORE VSS 10f
cw_flag_early FLAG_EARLY_CORE VSS 10f
.ends ostra_adc
