* Window replica

* A second comparator, flag latch, delay line and bias DAC for the delay code
* search of the benches. Its clock driver and the loads on every decision net
* copy those of the converter core, because the race between RDY and CLKD is
* decided within a few picoseconds and a different edge or load moves the
* window by a large factor.

.subckt window_replica INP INN CLK CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 PD READY LATE VREF VDD VSS
xclock CLK VDD VSS VSS VDD VDD CLKC sky130_fd_sc_hd__and2_4
xcomparator INP INN CLKC OUTP OUTN RDY VDD VSS comparator
xdelay CLKC VBN CLKD VDD VSS delay_line
xbias CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 PD VBN VREF VDD VSS bias_dac
xflag RDY CLKD READY LATE VDD VSS flag_latch

* stand-in for the CDAC top plates
ctopp INP VSS 0.65p
ctopn INN VSS 0.65p

* stand-in for the SAR logic inputs, from the kit's pin capacitances
cinputs_outp OUTP VSS 9.3f
cinputs_outn OUTN VSS 9.3f
cinputs_ready READY VSS 14.8f
cinputs_late LATE VSS 8.7f

* wire loads as in the core
cw_clkc CLKC VSS 7f
cw_outp OUTP VSS 4f
cw_outn OUTN VSS 4f
cw_rdy RDY VSS 4f
cw_clkd CLKD VSS 3f
cw_ready READY VSS 5f
cw_late LATE VSS 5f
cw_vbn VBN VSS 3f
.ends window_replica
