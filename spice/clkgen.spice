.subckt clkgen VDD VSS CLK PH1 PH1B PH1E PH2 PH2B PH2E STROBE

* CLOCK INPUT
Xbuf_clk clkb CLK VDD VSS sg13g2_inv_1

* CLOCK SKEW
* the phase gates see the clock 3 ns late (65 kohm x 50 fF), so STROBE rises first
Xdrv_skew_clk skew_clk_drive clkb VDD VSS sg13g2_inv_1
XR_skew_clk skew_clk_drive skew_clk VSS rhigh w=0.5u l=22u
XC_skew_clk skew_clk VSS cap_cmim w=5.72u l=5.72u
Xrx_skew_clk clkb_late skew_clk VDD VSS sg13g2_inv_1
Xinv_clk clk_late clkb_late VDD VSS sg13g2_inv_1

* PHASE 1 GATE
* PH1E rises when CLK is high and the slow copy of PH2 has fallen
Xgate_ph1 early1 clk_late ph2_off VDD VSS sg13g2_and2_1
* PH1 rises with PH1E and falls 3 ns after it (65 kohm x 50 fF)
Xdrv_skew_ph1 skew_ph1_drive early1 VDD VSS sg13g2_inv_1
XR_skew_ph1 skew_ph1_drive skew_ph1 VSS rhigh w=0.5u l=22u
XC_skew_ph1 skew_ph1 VSS cap_cmim w=5.72u l=5.72u
Xrx_skew_ph1 early1_late skew_ph1 VDD VSS sg13g2_inv_1
Xhold_ph1 ph1_b early1 early1_late VDD VSS sg13g2_nor2_1

* PHASE 2 GATE
Xgate_ph2 early2 clkb_late ph1_off VDD VSS sg13g2_and2_1
Xdrv_skew_ph2 skew_ph2_drive early2 VDD VSS sg13g2_inv_1
XR_skew_ph2 skew_ph2_drive skew_ph2 VSS rhigh w=0.5u l=22u
XC_skew_ph2 skew_ph2 VSS cap_cmim w=5.72u l=5.72u
Xrx_skew_ph2 early2_late skew_ph2 VDD VSS sg13g2_inv_1
Xhold_ph2 ph2_b early2 early2_late VDD VSS sg13g2_nor2_1

* SLOW EDGE PH1 TO PH2
* 270 kohm x 100 fF: 19 ns to half supply at tt; rhigh and cap_cmim spread less than gate delays
Xdrv_slow1 slow1_drive ph1_b VDD VSS sg13g2_inv_1
XR_slow1 slow1_drive slow1 VSS rhigh w=0.5u l=92u
XC_slow1 slow1 VSS cap_cmim w=8.11u l=8.11u
Xrx_slow1 ph1_off slow1 VDD VSS sg13g2_inv_1

* SLOW EDGE PH2 TO PH1
Xdrv_slow2 slow2_drive ph2_b VDD VSS sg13g2_inv_1
XR_slow2 slow2_drive slow2 VSS rhigh w=0.5u l=92u
XC_slow2 slow2 VSS cap_cmim w=8.11u l=8.11u
Xrx_slow2 ph2_off slow2 VDD VSS sg13g2_inv_1

* STROBE
* high from the rising CLK edge until PH1 has fallen
Xgate_strobe STROBE clkb ph1_b VDD VSS sg13g2_nand2_1

* OUTPUT DRIVERS
Xout_ph1e PH1E early1 VDD VSS sg13g2_buf_1
Xout_ph1 PH1 ph1_b VDD VSS sg13g2_inv_1
Xout_ph1b PH1B ph1_b VDD VSS sg13g2_buf_1
Xout_ph2e PH2E early2 VDD VSS sg13g2_buf_1
Xout_ph2 PH2 ph2_b VDD VSS sg13g2_inv_1
Xout_ph2b PH2B ph2_b VDD VSS sg13g2_buf_1

* WIRE LOADS
XCw_early1 early1 VSS cparasitic c=3f
XCw_early2 early2 VSS cparasitic c=3f
XCw_ph1_b ph1_b VSS cparasitic c=5f
XCw_ph2_b ph2_b VSS cparasitic c=5f
XCw_slow1 slow1 VSS cparasitic c=3f
XCw_slow2 slow2 VSS cparasitic c=3f
.ends clkgen
