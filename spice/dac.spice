.subckt dac_unit TOP IN RAIL_HIGH RAIL_LOW DRIVE PH1 PH1B VDD VSS
* Each half's units hang on two shared rails, at VREFP and VREFN in PH2E and tied to the half's input in PH1
XCunit TOP bottom cap_cmim w=8.11u l=8.11u
XCw_bottom bottom VSS cparasitic c=3f                   ; bottom plate to substrate and its switch wiring
XSw_in_n bottom PH1 IN VSS sg13_lv_nmos w=0.3u l=0.13u  ; nmos L=0.13 ss_cold VTH=0.49 V (gm/ID=10 point): only 50 mV over it at mid-rail, so a pmos twin
XSw_in_p bottom PH1B IN VDD sg13_lv_pmos w=0.6u l=0.13u ; pmos L=0.13 ss_cold VTH=0.51 V, twice the nmos: gate 180 kohm at mid-rail ss_cold, 20 ns on 100 fF
XMdrive_p bottom DRIVE RAIL_HIGH VDD sg13_lv_pmos w=0.3u l=0.13u ; VSG=1.0 V from VREFP, twice pmos VTH: 10 kohm at ss_cold, 1 ns on 100 fF
XMdrive_n bottom DRIVE RAIL_LOW VSS sg13_lv_nmos w=0.3u l=0.13u  ; VGS=0.88 V above VREFN at ss_cold: 6 kohm; small gates keep the select inverter's load at 2 fF
.ends dac_unit

* HALF UNIT
* sits at VREFP while SAMPLE is low in PH1 and while HOLD is low in PH2E, else at VREFN; samples no input
.subckt dac_half TOP VREFP VREFN SAMPLE HOLD PH1 PH1B PH2E PH2EB VDD VSS
XChalf TOP bottom cap_cmim w=5.72u l=5.72u
XCw_bottom bottom VSS cparasitic c=2f

* SAMPLING LEVEL
XMsample_drive_p sample_high SAMPLE VREFP VDD sg13_lv_pmos w=0.3u l=0.13u    ; same devices as a unit's drivers: 1 ns on 50 fF
XMsample_enable_p bottom PH1B sample_high VDD sg13_lv_pmos w=0.3u l=0.13u
XMsample_enable_n bottom PH1 sample_low VSS sg13_lv_nmos w=0.3u l=0.13u
XMsample_drive_n sample_low SAMPLE VREFN VSS sg13_lv_nmos w=0.3u l=0.13u

* HOLDING LEVEL
XMhold_drive_p hold_high HOLD VREFP VDD sg13_lv_pmos w=0.3u l=0.13u
XMhold_enable_p bottom PH2EB hold_high VDD sg13_lv_pmos w=0.3u l=0.13u
XMhold_enable_n bottom PH2E hold_low VSS sg13_lv_nmos w=0.3u l=0.13u
XMhold_drive_n hold_low HOLD VREFN VSS sg13_lv_nmos w=0.3u l=0.13u
.ends dac_half

.subckt dac VDD VSS VINP VINN VREFP VREFN VCM SUMP SUMN
+ SEL63 SEL62 SEL61 SEL60 SEL59 SEL58 SEL57 SEL56 SEL55 SEL54 SEL53 SEL52 SEL51 SEL50 SEL49 SEL48 SEL47 SEL46 SEL45 SEL44 SEL43 SEL42 SEL41 SEL40 SEL39 SEL38 SEL37 SEL36 SEL35 SEL34 SEL33 SEL32 SEL31 SEL30 SEL29 SEL28 SEL27 SEL26 SEL25 SEL24 SEL23 SEL22 SEL21 SEL20 SEL19 SEL18 SEL17 SEL16 SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+ HS HI CHOP PH1 PH1B PH1E PH2 PH2B PH2E INT1P INT1N INT2P INT2N ADDP ADDN

* PHASE BUFFERS
* ph1_buf and ph1_b fan out to 134 gates and about 100 fF of wire each; ph2e only to the rail switches
Xbuf_ph1 ph1_buf PH1 VDD VSS sg13g2_buf_4
Xbuf_ph1_b ph1_b PH1B VDD VSS sg13g2_buf_4
Xbuf_ph2e_b ph2e_b PH2E VDD VSS sg13g2_inv_2
Xbuf_ph2e ph2e_buf ph2e_b VDD VSS sg13g2_inv_2
Xbuf_ph1e_b ph1e_b PH1E VDD VSS sg13g2_inv_1
Xbuf_ph1e ph1e_buf ph1e_b VDD VSS sg13g2_inv_1
Xbuf_ph2 ph2_buf PH2 VDD VSS sg13g2_buf_1
Xbuf_ph2_b ph2_b PH2B VDD VSS sg13g2_buf_1

* REFERENCE RAILS
* in PH2E the rails carry the references to every unit; in PH1 they are tied to the half's input, where
* every bottom plate sits, so no unit leaks charge through its rail to another while it samples
XSw_rail_high_p rail_high_p ph2e_b VREFP VDD sg13_lv_pmos w=8u l=0.13u ng=4   ; pmos L=0.13 ss_cold VTH=0.51 V (gm/ID=10 point), VSG=1.0 V: 3 kohm um -> 380 ohm, 2.4 ns on 6.4 pF
XSw_rail_low_p rail_low_p ph2e_buf VREFN VSS sg13_lv_nmos w=4u l=0.13u ng=2   ; nmos L=0.13 ss_cold VTH=0.49 V (gm/ID=10 point), VGS=0.88 V: 1.8 kohm um -> 440 ohm, 2.8 ns on 6.4 pF
XSw_rail_high_n rail_high_n ph2e_b VREFP VDD sg13_lv_pmos w=8u l=0.13u ng=4
XSw_rail_low_n rail_low_n ph2e_buf VREFN VSS sg13_lv_nmos w=4u l=0.13u ng=2
XSw_tie_high_p_n rail_high_p ph1_buf vin_p VSS sg13_lv_nmos w=0.3u l=0.13u    ; unit gate size: 180 kohm at mid-rail ss_cold, 20 ns on the rail's 110 fF
XSw_tie_high_p_p rail_high_p ph1_b vin_p VDD sg13_lv_pmos w=0.6u l=0.13u
XSw_tie_low_p_n rail_low_p ph1_buf vin_p VSS sg13_lv_nmos w=0.3u l=0.13u
XSw_tie_low_p_p rail_low_p ph1_b vin_p VDD sg13_lv_pmos w=0.6u l=0.13u
XSw_tie_high_n_n rail_high_n ph1_buf vin_n VSS sg13_lv_nmos w=0.3u l=0.13u
XSw_tie_high_n_p rail_high_n ph1_b vin_n VDD sg13_lv_pmos w=0.6u l=0.13u
XSw_tie_low_n_n rail_low_n ph1_buf vin_n VSS sg13_lv_nmos w=0.3u l=0.13u
XSw_tie_low_n_p rail_low_n ph1_b vin_n VDD sg13_lv_pmos w=0.6u l=0.13u

* INPUT CHOPPER
* CHOP low feeds VINP to the P half and VINN to the N half; high swaps them
Xbuf_chop_b chop_b CHOP VDD VSS sg13g2_inv_2
Xbuf_chop chop_buf chop_b VDD VSS sg13g2_inv_2
XSw_chop_pp_n vin_p chop_b VINP VSS sg13_lv_nmos w=8u l=0.13u ng=4   ; 6.45 pF a half: 6.6 kohm gate at mid-rail ss_cold, 50 ns with the 1 kohm source
XSw_chop_pp_p vin_p chop_buf VINP VDD sg13_lv_pmos w=16u l=0.13u ng=8    ; pmos twice the nmos, as in the units
XSw_chop_np_n vin_p chop_buf VINN VSS sg13_lv_nmos w=8u l=0.13u ng=4
XSw_chop_np_p vin_p chop_b VINN VDD sg13_lv_pmos w=16u l=0.13u ng=8
XSw_chop_nn_n vin_n chop_b VINN VSS sg13_lv_nmos w=8u l=0.13u ng=4
XSw_chop_nn_p vin_n chop_buf VINN VDD sg13_lv_pmos w=16u l=0.13u ng=8
XSw_chop_pn_n vin_n chop_buf VINP VSS sg13_lv_nmos w=8u l=0.13u ng=4
XSw_chop_pn_p vin_n chop_b VINP VDD sg13_lv_pmos w=16u l=0.13u ng=8

* HALF UNITS
* the N half takes HS and HI with VREFP and VREFN exchanged, so HS = HI moves no charge in either half
Xbuf_hs_b hs_b HS VDD VSS sg13g2_inv_1
Xbuf_hs hs_buf hs_b VDD VSS sg13g2_inv_1
Xbuf_hi_b hi_b HI VDD VSS sg13g2_inv_1
Xbuf_hi hi_buf hi_b VDD VSS sg13g2_inv_1
Xhalf_p SUMP VREFP VREFN hs_b hi_b ph1_buf ph1_b ph2e_buf ph2e_b VDD VSS dac_half
Xhalf_n SUMN VREFP VREFN hs_buf hi_buf ph1_buf ph1_b ph2e_buf ph2e_b VDD VSS dac_half

* SELECT INPUTS
* one inverter a bit drives the P half (low selects VREFP); the N half takes the control's own line, whose output
* cell drives the two 0.3 um gates of one unit beside this inverter. A second inverter a bit for the N half took
* 12 % of the device evaluation time of a conversion and moved the adder inputs at the strobes by under 5 uV.
Xbuf_sel63_b sel63_b SEL63 VDD VSS sg13g2_inv_1
Xbuf_sel62_b sel62_b SEL62 VDD VSS sg13g2_inv_1
Xbuf_sel61_b sel61_b SEL61 VDD VSS sg13g2_inv_1
Xbuf_sel60_b sel60_b SEL60 VDD VSS sg13g2_inv_1
Xbuf_sel59_b sel59_b SEL59 VDD VSS sg13g2_inv_1
Xbuf_sel58_b sel58_b SEL58 VDD VSS sg13g2_inv_1
Xbuf_sel57_b sel57_b SEL57 VDD VSS sg13g2_inv_1
Xbuf_sel56_b sel56_b SEL56 VDD VSS sg13g2_inv_1
Xbuf_sel55_b sel55_b SEL55 VDD VSS sg13g2_inv_1
Xbuf_sel54_b sel54_b SEL54 VDD VSS sg13g2_inv_1
Xbuf_sel53_b sel53_b SEL53 VDD VSS sg13g2_inv_1
Xbuf_sel52_b sel52_b SEL52 VDD VSS sg13g2_inv_1
Xbuf_sel51_b sel51_b SEL51 VDD VSS sg13g2_inv_1
Xbuf_sel50_b sel50_b SEL50 VDD VSS sg13g2_inv_1
Xbuf_sel49_b sel49_b SEL49 VDD VSS sg13g2_inv_1
Xbuf_sel48_b sel48_b SEL48 VDD VSS sg13g2_inv_1
Xbuf_sel47_b sel47_b SEL47 VDD VSS sg13g2_inv_1
Xbuf_sel46_b sel46_b SEL46 VDD VSS sg13g2_inv_1
Xbuf_sel45_b sel45_b SEL45 VDD VSS sg13g2_inv_1
Xbuf_sel44_b sel44_b SEL44 VDD VSS sg13g2_inv_1
Xbuf_sel43_b sel43_b SEL43 VDD VSS sg13g2_inv_1
Xbuf_sel42_b sel42_b SEL42 VDD VSS sg13g2_inv_1
Xbuf_sel41_b sel41_b SEL41 VDD VSS sg13g2_inv_1
Xbuf_sel40_b sel40_b SEL40 VDD VSS sg13g2_inv_1
Xbuf_sel39_b sel39_b SEL39 VDD VSS sg13g2_inv_1
Xbuf_sel38_b sel38_b SEL38 VDD VSS sg13g2_inv_1
Xbuf_sel37_b sel37_b SEL37 VDD VSS sg13g2_inv_1
Xbuf_sel36_b sel36_b SEL36 VDD VSS sg13g2_inv_1
Xbuf_sel35_b sel35_b SEL35 VDD VSS sg13g2_inv_1
Xbuf_sel34_b sel34_b SEL34 VDD VSS sg13g2_inv_1
Xbuf_sel33_b sel33_b SEL33 VDD VSS sg13g2_inv_1
Xbuf_sel32_b sel32_b SEL32 VDD VSS sg13g2_inv_1
Xbuf_sel31_b sel31_b SEL31 VDD VSS sg13g2_inv_1
Xbuf_sel30_b sel30_b SEL30 VDD VSS sg13g2_inv_1
Xbuf_sel29_b sel29_b SEL29 VDD VSS sg13g2_inv_1
Xbuf_sel28_b sel28_b SEL28 VDD VSS sg13g2_inv_1
Xbuf_sel27_b sel27_b SEL27 VDD VSS sg13g2_inv_1
Xbuf_sel26_b sel26_b SEL26 VDD VSS sg13g2_inv_1
Xbuf_sel25_b sel25_b SEL25 VDD VSS sg13g2_inv_1
Xbuf_sel24_b sel24_b SEL24 VDD VSS sg13g2_inv_1
Xbuf_sel23_b sel23_b SEL23 VDD VSS sg13g2_inv_1
Xbuf_sel22_b sel22_b SEL22 VDD VSS sg13g2_inv_1
Xbuf_sel21_b sel21_b SEL21 VDD VSS sg13g2_inv_1
Xbuf_sel20_b sel20_b SEL20 VDD VSS sg13g2_inv_1
Xbuf_sel19_b sel19_b SEL19 VDD VSS sg13g2_inv_1
Xbuf_sel18_b sel18_b SEL18 VDD VSS sg13g2_inv_1
Xbuf_sel17_b sel17_b SEL17 VDD VSS sg13g2_inv_1
Xbuf_sel16_b sel16_b SEL16 VDD VSS sg13g2_inv_1
Xbuf_sel15_b sel15_b SEL15 VDD VSS sg13g2_inv_1
Xbuf_sel14_b sel14_b SEL14 VDD VSS sg13g2_inv_1
Xbuf_sel13_b sel13_b SEL13 VDD VSS sg13g2_inv_1
Xbuf_sel12_b sel12_b SEL12 VDD VSS sg13g2_inv_1
Xbuf_sel11_b sel11_b SEL11 VDD VSS sg13g2_inv_1
Xbuf_sel10_b sel10_b SEL10 VDD VSS sg13g2_inv_1
Xbuf_sel9_b sel9_b SEL9 VDD VSS sg13g2_inv_1
Xbuf_sel8_b sel8_b SEL8 VDD VSS sg13g2_inv_1
Xbuf_sel7_b sel7_b SEL7 VDD VSS sg13g2_inv_1
Xbuf_sel6_b sel6_b SEL6 VDD VSS sg13g2_inv_1
Xbuf_sel5_b sel5_b SEL5 VDD VSS sg13g2_inv_1
Xbuf_sel4_b sel4_b SEL4 VDD VSS sg13g2_inv_1
Xbuf_sel3_b sel3_b SEL3 VDD VSS sg13g2_inv_1
Xbuf_sel2_b sel2_b SEL2 VDD VSS sg13g2_inv_1
Xbuf_sel1_b sel1_b SEL1 VDD VSS sg13g2_inv_1
Xbuf_sel0_b sel0_b SEL0 VDD VSS sg13g2_inv_1

* P HALF UNITS
Xunit_p63 SUMP vin_p rail_high_p rail_low_p sel63_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p62 SUMP vin_p rail_high_p rail_low_p sel62_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p61 SUMP vin_p rail_high_p rail_low_p sel61_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p60 SUMP vin_p rail_high_p rail_low_p sel60_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p59 SUMP vin_p rail_high_p rail_low_p sel59_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p58 SUMP vin_p rail_high_p rail_low_p sel58_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p57 SUMP vin_p rail_high_p rail_low_p sel57_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p56 SUMP vin_p rail_high_p rail_low_p sel56_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p55 SUMP vin_p rail_high_p rail_low_p sel55_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p54 SUMP vin_p rail_high_p rail_low_p sel54_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p53 SUMP vin_p rail_high_p rail_low_p sel53_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p52 SUMP vin_p rail_high_p rail_low_p sel52_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p51 SUMP vin_p rail_high_p rail_low_p sel51_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p50 SUMP vin_p rail_high_p rail_low_p sel50_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p49 SUMP vin_p rail_high_p rail_low_p sel49_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p48 SUMP vin_p rail_high_p rail_low_p sel48_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p47 SUMP vin_p rail_high_p rail_low_p sel47_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p46 SUMP vin_p rail_high_p rail_low_p sel46_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p45 SUMP vin_p rail_high_p rail_low_p sel45_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p44 SUMP vin_p rail_high_p rail_low_p sel44_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p43 SUMP vin_p rail_high_p rail_low_p sel43_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p42 SUMP vin_p rail_high_p rail_low_p sel42_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p41 SUMP vin_p rail_high_p rail_low_p sel41_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p40 SUMP vin_p rail_high_p rail_low_p sel40_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p39 SUMP vin_p rail_high_p rail_low_p sel39_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p38 SUMP vin_p rail_high_p rail_low_p sel38_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p37 SUMP vin_p rail_high_p rail_low_p sel37_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p36 SUMP vin_p rail_high_p rail_low_p sel36_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p35 SUMP vin_p rail_high_p rail_low_p sel35_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p34 SUMP vin_p rail_high_p rail_low_p sel34_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p33 SUMP vin_p rail_high_p rail_low_p sel33_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p32 SUMP vin_p rail_high_p rail_low_p sel32_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p31 SUMP vin_p rail_high_p rail_low_p sel31_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p30 SUMP vin_p rail_high_p rail_low_p sel30_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p29 SUMP vin_p rail_high_p rail_low_p sel29_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p28 SUMP vin_p rail_high_p rail_low_p sel28_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p27 SUMP vin_p rail_high_p rail_low_p sel27_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p26 SUMP vin_p rail_high_p rail_low_p sel26_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p25 SUMP vin_p rail_high_p rail_low_p sel25_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p24 SUMP vin_p rail_high_p rail_low_p sel24_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p23 SUMP vin_p rail_high_p rail_low_p sel23_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p22 SUMP vin_p rail_high_p rail_low_p sel22_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p21 SUMP vin_p rail_high_p rail_low_p sel21_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p20 SUMP vin_p rail_high_p rail_low_p sel20_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p19 SUMP vin_p rail_high_p rail_low_p sel19_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p18 SUMP vin_p rail_high_p rail_low_p sel18_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p17 SUMP vin_p rail_high_p rail_low_p sel17_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p16 SUMP vin_p rail_high_p rail_low_p sel16_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p15 SUMP vin_p rail_high_p rail_low_p sel15_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p14 SUMP vin_p rail_high_p rail_low_p sel14_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p13 SUMP vin_p rail_high_p rail_low_p sel13_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p12 SUMP vin_p rail_high_p rail_low_p sel12_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p11 SUMP vin_p rail_high_p rail_low_p sel11_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p10 SUMP vin_p rail_high_p rail_low_p sel10_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p9 SUMP vin_p rail_high_p rail_low_p sel9_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p8 SUMP vin_p rail_high_p rail_low_p sel8_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p7 SUMP vin_p rail_high_p rail_low_p sel7_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p6 SUMP vin_p rail_high_p rail_low_p sel6_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p5 SUMP vin_p rail_high_p rail_low_p sel5_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p4 SUMP vin_p rail_high_p rail_low_p sel4_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p3 SUMP vin_p rail_high_p rail_low_p sel3_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p2 SUMP vin_p rail_high_p rail_low_p sel2_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p1 SUMP vin_p rail_high_p rail_low_p sel1_b ph1_buf ph1_b VDD VSS dac_unit
Xunit_p0 SUMP vin_p rail_high_p rail_low_p sel0_b ph1_buf ph1_b VDD VSS dac_unit

* N HALF UNITS
Xunit_n63 SUMN vin_n rail_high_n rail_low_n SEL63 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n62 SUMN vin_n rail_high_n rail_low_n SEL62 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n61 SUMN vin_n rail_high_n rail_low_n SEL61 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n60 SUMN vin_n rail_high_n rail_low_n SEL60 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n59 SUMN vin_n rail_high_n rail_low_n SEL59 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n58 SUMN vin_n rail_high_n rail_low_n SEL58 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n57 SUMN vin_n rail_high_n rail_low_n SEL57 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n56 SUMN vin_n rail_high_n rail_low_n SEL56 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n55 SUMN vin_n rail_high_n rail_low_n SEL55 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n54 SUMN vin_n rail_high_n rail_low_n SEL54 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n53 SUMN vin_n rail_high_n rail_low_n SEL53 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n52 SUMN vin_n rail_high_n rail_low_n SEL52 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n51 SUMN vin_n rail_high_n rail_low_n SEL51 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n50 SUMN vin_n rail_high_n rail_low_n SEL50 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n49 SUMN vin_n rail_high_n rail_low_n SEL49 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n48 SUMN vin_n rail_high_n rail_low_n SEL48 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n47 SUMN vin_n rail_high_n rail_low_n SEL47 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n46 SUMN vin_n rail_high_n rail_low_n SEL46 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n45 SUMN vin_n rail_high_n rail_low_n SEL45 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n44 SUMN vin_n rail_high_n rail_low_n SEL44 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n43 SUMN vin_n rail_high_n rail_low_n SEL43 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n42 SUMN vin_n rail_high_n rail_low_n SEL42 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n41 SUMN vin_n rail_high_n rail_low_n SEL41 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n40 SUMN vin_n rail_high_n rail_low_n SEL40 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n39 SUMN vin_n rail_high_n rail_low_n SEL39 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n38 SUMN vin_n rail_high_n rail_low_n SEL38 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n37 SUMN vin_n rail_high_n rail_low_n SEL37 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n36 SUMN vin_n rail_high_n rail_low_n SEL36 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n35 SUMN vin_n rail_high_n rail_low_n SEL35 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n34 SUMN vin_n rail_high_n rail_low_n SEL34 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n33 SUMN vin_n rail_high_n rail_low_n SEL33 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n32 SUMN vin_n rail_high_n rail_low_n SEL32 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n31 SUMN vin_n rail_high_n rail_low_n SEL31 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n30 SUMN vin_n rail_high_n rail_low_n SEL30 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n29 SUMN vin_n rail_high_n rail_low_n SEL29 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n28 SUMN vin_n rail_high_n rail_low_n SEL28 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n27 SUMN vin_n rail_high_n rail_low_n SEL27 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n26 SUMN vin_n rail_high_n rail_low_n SEL26 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n25 SUMN vin_n rail_high_n rail_low_n SEL25 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n24 SUMN vin_n rail_high_n rail_low_n SEL24 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n23 SUMN vin_n rail_high_n rail_low_n SEL23 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n22 SUMN vin_n rail_high_n rail_low_n SEL22 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n21 SUMN vin_n rail_high_n rail_low_n SEL21 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n20 SUMN vin_n rail_high_n rail_low_n SEL20 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n19 SUMN vin_n rail_high_n rail_low_n SEL19 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n18 SUMN vin_n rail_high_n rail_low_n SEL18 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n17 SUMN vin_n rail_high_n rail_low_n SEL17 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n16 SUMN vin_n rail_high_n rail_low_n SEL16 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n15 SUMN vin_n rail_high_n rail_low_n SEL15 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n14 SUMN vin_n rail_high_n rail_low_n SEL14 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n13 SUMN vin_n rail_high_n rail_low_n SEL13 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n12 SUMN vin_n rail_high_n rail_low_n SEL12 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n11 SUMN vin_n rail_high_n rail_low_n SEL11 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n10 SUMN vin_n rail_high_n rail_low_n SEL10 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n9 SUMN vin_n rail_high_n rail_low_n SEL9 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n8 SUMN vin_n rail_high_n rail_low_n SEL8 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n7 SUMN vin_n rail_high_n rail_low_n SEL7 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n6 SUMN vin_n rail_high_n rail_low_n SEL6 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n5 SUMN vin_n rail_high_n rail_low_n SEL5 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n4 SUMN vin_n rail_high_n rail_low_n SEL4 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n3 SUMN vin_n rail_high_n rail_low_n SEL3 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n2 SUMN vin_n rail_high_n rail_low_n SEL2 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n1 SUMN vin_n rail_high_n rail_low_n SEL1 ph1_buf ph1_b VDD VSS dac_unit
Xunit_n0 SUMN vin_n rail_high_n rail_low_n SEL0 ph1_buf ph1_b VDD VSS dac_unit

* ADDER P
* PH1 puts both bottoms and ADDP at VCM; PH2 takes the bottoms to INT1P and INT2P while ADDP floats
XCadd_int1_p1 ADDP add_int1_p cap_cmim w=8.11u l=8.11u
XCadd_int1_p2 ADDP add_int1_p cap_cmim w=8.11u l=8.11u
XCadd_int2_p ADDP add_int2_p cap_cmim w=8.11u l=8.11u
XSw_add_top_p_n ADDP ph1e_buf VCM VSS sg13_lv_nmos w=0.3u l=0.13u        ; unit gate size: 250 kohm at mid-rail ss_cold, 75 ns on 300 fF
XSw_add_top_p_p ADDP ph1e_b VCM VDD sg13_lv_pmos w=0.6u l=0.13u
XSw_add_vcm1_p_n add_int1_p ph1_buf VCM VSS sg13_lv_nmos w=0.3u l=0.13u
XSw_add_vcm1_p_p add_int1_p ph1_b VCM VDD sg13_lv_pmos w=0.6u l=0.13u
XSw_add_int1_p_n add_int1_p ph2_buf INT1P VSS sg13_lv_nmos w=0.3u l=0.13u  ; 50 ns on 200 fF, far inside int1's settling
XSw_add_int1_p_p add_int1_p ph2_b INT1P VDD sg13_lv_pmos w=0.6u l=0.13u
XSw_add_vcm2_p_n add_int2_p ph1_buf VCM VSS sg13_lv_nmos w=0.3u l=0.13u
XSw_add_vcm2_p_p add_int2_p ph1_b VCM VDD sg13_lv_pmos w=0.6u l=0.13u
XSw_add_int2_p_n add_int2_p ph2_buf INT2P VSS sg13_lv_nmos w=0.3u l=0.13u
XSw_add_int2_p_p add_int2_p ph2_b INT2P VDD sg13_lv_pmos w=0.6u l=0.13u

* ADDER N
XCadd_int1_n1 ADDN add_int1_n cap_cmim w=8.11u l=8.11u
XCadd_int1_n2 ADDN add_int1_n cap_cmim w=8.11u l=8.11u
XCadd_int2_n ADDN add_int2_n cap_cmim w=8.11u l=8.11u
XSw_add_top_n_n ADDN ph1e_buf VCM VSS sg13_lv_nmos w=0.3u l=0.13u
XSw_add_top_n_p ADDN ph1e_b VCM VDD sg13_lv_pmos w=0.6u l=0.13u
XSw_add_vcm1_n_n add_int1_n ph1_buf VCM VSS sg13_lv_nmos w=0.3u l=0.13u
XSw_add_vcm1_n_p add_int1_n ph1_b VCM VDD sg13_lv_pmos w=0.6u l=0.13u
XSw_add_int1_n_n add_int1_n ph2_buf INT1N VSS sg13_lv_nmos w=0.3u l=0.13u
XSw_add_int1_n_p add_int1_n ph2_b INT1N VDD sg13_lv_pmos w=0.6u l=0.13u
XSw_add_vcm2_n_n add_int2_n ph1_buf VCM VSS sg13_lv_nmos w=0.3u l=0.13u
XSw_add_vcm2_n_p add_int2_n ph1_b VCM VDD sg13_lv_pmos w=0.6u l=0.13u
XSw_add_int2_n_n add_int2_n ph2_buf INT2N VSS sg13_lv_nmos w=0.3u l=0.13u
XSw_add_int2_n_p add_int2_n ph2_b INT2N VDD sg13_lv_pmos w=0.6u l=0.13u

* WIRE LOADS
XCw_sump SUMP VSS cparasitic c=60f
XCw_sumn SUMN VSS cparasitic c=60f
XCw_vin_p vin_p VSS cparasitic c=100f
XCw_vin_n vin_n VSS cparasitic c=100f
XCw_ph1 ph1_buf VSS cparasitic c=100f
XCw_ph1_b ph1_b VSS cparasitic c=100f
XCw_ph2e ph2e_buf VSS cparasitic c=30f
XCw_ph2e_b ph2e_b VSS cparasitic c=30f
XCw_rail_high_p rail_high_p VSS cparasitic c=100f
XCw_rail_low_p rail_low_p VSS cparasitic c=100f
XCw_rail_high_n rail_high_n VSS cparasitic c=100f
XCw_rail_low_n rail_low_n VSS cparasitic c=100f
XCw_add_int1_p add_int1_p VSS cparasitic c=5f
XCw_add_int1_n add_int1_n VSS cparasitic c=5f
XCw_add_int2_p add_int2_p VSS cparasitic c=3f
XCw_add_int2_n add_int2_n VSS cparasitic c=3f

* ADDER WIRE LOADS
* ADDP and ADDN run between VCM shield lines, so their wire load goes to VCM. The direct tie to a driven
* node also keeps KLU from taking 15 to 40 Newton iterations a time point while they float in PH2.
XCw_addp ADDP VCM cparasitic c=10f
XCw_addn ADDN VCM cparasitic c=10f
.ends dac
