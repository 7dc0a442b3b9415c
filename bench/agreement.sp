OSTRA model agreement on a sine

* A -1 dBFS sine of 3 cycles in 64 conversions, sample k being
* 28.52 sin(2 pi 3 k / 64) LSB. Each sample is held from 2 ns after the
* sampling edge before it to 2 ns after its own, so that the model converts
* exactly the value that the converter sampled. The dither is on, with its
* bit from the controller's LFSR, and the delay code is the one that the
* search finds on the converter. No offset is added to the input, since the
* model converts the same raw input.

.include spice/ostra_core.spice
.include spice/ostra_adc.spice
.include bench/lib/converter.inc
.include bench/lib/searches.inc

* sine, held for each conversion
vstair stair 0 pwl(
+ 0 0.0000 6n 0.0000 6.1n 8.2789 31n 8.2789 31.1n 15.8449
+ 56n 15.8449 56.1n 22.0463 81n 22.0463 81.1n 26.3491
+ 106n 26.3491 106.1n 28.3827 131n 28.3827 131.1n 27.9720
+ 156n 27.9720 156.1n 25.1524 181n 25.1524 181.1n 20.1667
+ 206n 20.1667 206.1n 13.4442 231n 13.4442 231.1n 5.5640
+ 256n 5.5640 256.1n -2.7955 281n -2.7955 281.1n -10.9141
+ 306n -10.9141 306.1n -18.0929 331n -18.0929 331.1n -23.7135
+ 356n -23.7135 356.1n -27.2920 381n -27.2920 381.1n -28.5200
+ 406n -28.5200 406.1n -27.2920 431n -27.2920 431.1n -23.7135
+ 456n -23.7135 456.1n -18.0929 481n -18.0929 481.1n -10.9141
+ 506n -10.9141 506.1n -2.7955 531n -2.7955 531.1n 5.5640
+ 556n 5.5640 556.1n 13.4442 581n 13.4442 581.1n 20.1667
+ 606n 20.1667 606.1n 25.1524 631n 25.1524 631.1n 27.9720
+ 656n 27.9720 656.1n 28.3827 681n 28.3827 681.1n 26.3491
+ 706n 26.3491 706.1n 22.0463 731n 22.0463 731.1n 15.8449
+ 756n 15.8449 756.1n 8.2789 781n 8.2789 781.1n 0.0000
+ 806n 0.0000 806.1n -8.2789 831n -8.2789 831.1n -15.8449
+ 856n -15.8449 856.1n -22.0463 881n -22.0463 881.1n -26.3491
+ 906n -26.3491 906.1n -28.3827 931n -28.3827 931.1n -27.9720
+ 956n -27.9720 956.1n -25.1524 981n -25.1524 981.1n -20.1667
+ 1006n -20.1667 1006.1n -13.4442 1031n -13.4442 1031.1n -5.5640
+ 1056n -5.5640 1056.1n 2.7955 1081n 2.7955 1081.1n 10.9141
+ 1106n 10.9141 1106.1n 18.0929 1131n 18.0929 1131.1n 23.7135
+ 1156n 23.7135 1156.1n 27.2920 1181n 27.2920 1181.1n 28.5200
+ 1206n 28.5200 1206.1n 27.2920 1231n 27.2920 1231.1n 23.7135
+ 1256n 23.7135 1256.1n 18.0929 1281n 18.0929 1281.1n 10.9141
+ 1306n 10.9141 1306.1n 2.7955 1331n 2.7955 1331.1n -5.5640
+ 1356n -5.5640 1356.1n -13.4442 1381n -13.4442 1381.1n -20.1667
+ 1406n -20.1667 1406.1n -25.1524 1431n -25.1524 1431.1n -27.9720
+ 1456n -27.9720 1456.1n -28.3827 1481n -28.3827 1481.1n -26.3491
+ 1506n -26.3491 1506.1n -22.0463 1531n -22.0463 1531.1n -15.8449
+ 1556n -15.8449 1556.1n -8.2789
+ )

* offset and controls
voffset offset 0 0
vclock clock_source 0 pulse({vdd} 0 4n 100p 100p 12.4n 25n)
vreset reset_source 0 pwl(0 0 1n 0 1.1n {vdd})
vpd pd_source 0 0
vcal_en cal_en_source 0 0
vdither_en dither_en_source 0 {vdd}

.control
set num_threads=1

* Convert the sine from reset, so that the LFSR starts from its seed as in
* the model.
if search_ok eq 1
  delete all
  save v(clk) v(done) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
  save v(flag) v(flag_early) v(stair) v(xadc.dither_core)
  echo "converting the sine, 64 conversions"
  tran 50p 1604n 0 200p
  set wr_singlescale
  set wr_vecnames
  wrdata agreement.dat v(clk) v(done) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
  + v(flag) v(flag_early) v(stair) v(xadc.dither_core)
  echo "agreement_sine_done = 1"
end
rusage all
.endc

.end
