* OSTRA converter core

* Wire loads are estimates for a compact floorplan with the two CDAC arrays
* either side of the comparator and the SAR logic beneath them (0.1 fF/um on
* metal 2 and 3, plus about 1 fF a via stack). They stand for the routing
* between blocks, which is not drawn yet. The wiring inside the drawn
* comparator, flag latch and delay line comes from their extraction.

.subckt ostra_core VDD VSS VREF INP INN CLK PD RST_N DITHER DITHER_EN
+ DCODE5 DCODE4 DCODE3 DCODE2 DCODE1 DCODE0
+ DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE FLAG FLAG_EARLY

* sampling switches
xswitch_p INP TOPP TRACK TRACK_B VDD VSS sample_switch
xswitch_n INN TOPN TRACK TRACK_B VDD VSS sample_switch

* capacitor DAC, one array a side
xdac_p TOPP PH16 PL16 PH8 PL8 PH4 PL4 PH2 PL2 PDITH VREF VSS cdac
xdac_n TOPN NH16 NL16 NH8 NL8 NH4 NL4 NH2 NL2 NDITH VREF VSS cdac

* comparator and decision timing
xcomparator TOPP TOPN CLKC OUTP OUTN RDY VDD VSS comparator
xflag RDY CLKD READY LATE VDD VSS flag_latch
xdelay CLKC VBN CLKD VDD VSS delay_line
xbias DCODE5 DCODE4 DCODE3 DCODE2 DCODE1 DCODE0 PD_BIAS VBN VREF VDD VSS bias_dac

* SAR logic
xlogic CLK PD RST_N DITHER DITHER_EN OUTP OUTN READY LATE CLKC TRACK TRACK_B PD_BIAS
+ PH16 PL16 PH8 PL8 PH4 PL4 PH2 PL2 PDITH NH16 NL16 NH8 NL8 NH4 NL4 NH2 NL2 NDITH
+ DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 FLAG FLAG_EARLY DONE VDD VSS sar_logic

* reference decoupling
xdecap VREF VSS vref_decap

* top plates, 50 um to the comparator
cw_topp TOPP VSS 5f
cw_topn TOPN VSS 5f

* comparator clock to comparator and delay line, 60 um
cw_clkc CLKC VSS 7f

* decisions and handshake, 40 um each
cw_outp OUTP VSS 4f
cw_outn OUTN VSS 4f
cw_rdy RDY VSS 4f
cw_clkd CLKD VSS 3f
cw_ready READY VSS 5f
cw_late LATE VSS 5f

* bias line, 30 um
cw_vbn VBN VSS 3f

* switch controls, 120 um across both arrays
cw_track TRACK VSS 13f
cw_track_b TRACK_B VSS 13f

* DAC controls, 80 um to the far end of each array
cw_ph16 PH16 VSS 9f
cw_pl16 PL16 VSS 9f
cw_ph8 PH8 VSS 9f
cw_pl8 PL8 VSS 9f
cw_ph4 PH4 VSS 9f
cw_pl4 PL4 VSS 9f
cw_ph2 PH2 VSS 9f
cw_pl2 PL2 VSS 9f
cw_pdith PDITH VSS 9f
cw_nh16 NH16 VSS 9f
cw_nl16 NL16 VSS 9f
cw_nh8 NH8 VSS 9f
cw_nl8 NL8 VSS 9f
cw_nh4 NH4 VSS 9f
cw_nl4 NL4 VSS 9f
cw_nh2 NH2 VSS 9f
cw_nl2 NL2 VSS 9f
cw_ndith NDITH VSS 9f

* delay code from the port buffers, 100 um
cw_dcode5 DCODE5 VSS 10f
cw_dcode4 DCODE4 VSS 10f
cw_dcode3 DCODE3 VSS 10f
cw_dcode2 DCODE2 VSS 10f
cw_dcode1 DCODE1 VSS 10f
cw_dcode0 DCODE0 VSS 10f
cw_pd_bias PD_BIAS VSS 4f
.ends ostra_core
