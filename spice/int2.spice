.subckt int2 VDD VSS INP INN OUTP OUTN IBIAS VCM PH1 PH1E PH2 PH2E RST
* Sampling bottom plates are shorted together while integrating, so the input common mode moves no charge

* PHASE BUFFERS
Xbuf_ph1_b ph1_b PH1 VDD VSS sg13g2_inv_1
Xbuf_ph1 ph1_buf ph1_b VDD VSS sg13g2_inv_1
Xbuf_ph1e_b ph1e_b PH1E VDD VSS sg13g2_inv_1
Xbuf_ph1e ph1e_buf ph1e_b VDD VSS sg13g2_inv_1
Xbuf_ph2_b ph2_b PH2 VDD VSS sg13g2_inv_1
Xbuf_ph2 ph2_buf ph2_b VDD VSS sg13g2_inv_1
Xbuf_ph2e_b ph2e_b PH2E VDD VSS sg13g2_inv_1
Xbuf_ph2e ph2e_buf ph2e_b VDD VSS sg13g2_inv_1
Xbuf_rst_b rst_b RST VDD VSS sg13g2_inv_1
Xbuf_rst rst_buf rst_b VDD VSS sg13g2_inv_1

* BIAS SINK
* the inverters set their own current, so IBIAS is sunk to keep the bias block's mirror in its usual state
XMbias_sink IBIAS IBIAS VSS VSS sg13_lv_nmos w=0.3u l=2u      ; nmos L=2 gm/ID=20 tt: 362 nA/um -> W=0.3u for 100 nA

* AMPLIFIER P
* an inverter whose nmos source sits on one long triode nmos (gate at VDD, 2.2 Mohm at tt) and whose pmos
* source sits on one triode pmos: the current is set away from the summing node, so the gates on it stay
* small and below 0.4 V (a plain inverter of this current needs L=48 there and leaks 1 nA at ff_hot)
XMamp_p_in_n OUTP sum_p amp_p_source_n VSS sg13_lv_nmos w=0.15u l=8u   ; nmos L=8 gm/ID=10 tt: 716 nA/um -> W=0.15u carries 95 nA at VGS=0.38 V; 7 pA gate leakage at tt, 23 pA ff_hot
XMamp_p_in_p OUTP sum_p amp_p_source_p VDD sg13_lv_pmos w=0.3u l=8u  ; pmos L=8 gm/ID=7 tt: 382 nA/um -> W=0.3u for 95 nA; the trip level is 0.49, 0.58, 0.71 V (ss_cold, tt, ff_hot)
XMamp_p_rn amp_p_source_n VDD VSS VSS sg13_lv_nmos w=0.15u l=96u   ; nmos L=8 triode at VGS near 1 V is 180 kohm at tt, so L=96 for 2.2 Mohm at 95 nA
XMamp_p_rp amp_p_source_p VSS VDD VDD sg13_lv_pmos w=0.15u l=8u             ; pmos L=8 in triode: 0.1 V at 95 nA, lowers the pmos share as VDD rises

* AMPLIFIER N
XMamp_n_in_n OUTN sum_n amp_n_source_n VSS sg13_lv_nmos w=0.15u l=8u
XMamp_n_in_p OUTN sum_n amp_n_source_p VDD sg13_lv_pmos w=0.3u l=8u
XMamp_n_rn amp_n_source_n VDD VSS VSS sg13_lv_nmos w=0.15u l=96u
XMamp_n_rp amp_n_source_p VSS VDD VDD sg13_lv_pmos w=0.15u l=8u

* INTEGRATING CAPACITORS
XCi_p1 sum_p OUTP cap_cmim w=8.11u l=8.11u
XCi_p2 sum_p OUTP cap_cmim w=8.11u l=8.11u
XCi_p3 sum_p OUTP cap_cmim w=8.11u l=8.11u
XCi_p4 sum_p OUTP cap_cmim w=8.11u l=8.11u
XCi_n1 sum_n OUTN cap_cmim w=8.11u l=8.11u
XCi_n2 sum_n OUTN cap_cmim w=8.11u l=8.11u
XCi_n3 sum_n OUTN cap_cmim w=8.11u l=8.11u
XCi_n4 sum_n OUTN cap_cmim w=8.11u l=8.11u

* RESET
XSw_reset_p_n sum_p rst_buf OUTP VSS sg13_lv_nmos w=0.3u l=0.13u   ; nmos L=0.13 ss_cold VTH=0.49 V at a 0.49 V trip: paired with the pmos, 250 kohm
XSw_reset_p_p sum_p rst_b OUTP VDD sg13_lv_pmos w=0.6u l=0.13u
XSw_reset_n_n sum_n rst_buf OUTN VSS sg13_lv_nmos w=0.3u l=0.13u
XSw_reset_n_p sum_n rst_b OUTN VDD sg13_lv_pmos w=0.6u l=0.13u

* SAMPLING CAPACITORS
XCs_p1 sample_top_p sample_bottom_p cap_cmim w=8.11u l=8.11u
XCs_p2 sample_top_p sample_bottom_p cap_cmim w=8.11u l=8.11u
XCs_p3 sample_top_p sample_bottom_p cap_cmim w=8.11u l=8.11u
XCs_p4 sample_top_p sample_bottom_p cap_cmim w=8.11u l=8.11u
XCs_n1 sample_top_n sample_bottom_n cap_cmim w=8.11u l=8.11u
XCs_n2 sample_top_n sample_bottom_n cap_cmim w=8.11u l=8.11u
XCs_n3 sample_top_n sample_bottom_n cap_cmim w=8.11u l=8.11u
XCs_n4 sample_top_n sample_bottom_n cap_cmim w=8.11u l=8.11u

* SAMPLING SWITCHES
* PH2 takes the bottom plates to INP and INN and PH2E the top plates to VCM
XSw_in_p_n sample_bottom_p ph2_buf INP VSS sg13_lv_nmos w=0.3u l=0.13u     ; 250 kohm at mid-rail ss_cold, 100 ns on 0.4 pF
XSw_in_p_p sample_bottom_p ph2_b INP VDD sg13_lv_pmos w=0.6u l=0.13u
XSw_in_n_n sample_bottom_n ph2_buf INN VSS sg13_lv_nmos w=0.3u l=0.13u
XSw_in_n_p sample_bottom_n ph2_b INN VDD sg13_lv_pmos w=0.6u l=0.13u
XSw_vcm_p_n sample_top_p ph2e_buf VCM VSS sg13_lv_nmos w=0.3u l=0.13u
XSw_vcm_p_p sample_top_p ph2e_b VCM VDD sg13_lv_pmos w=0.6u l=0.13u
XSw_vcm_n_n sample_top_n ph2e_buf VCM VSS sg13_lv_nmos w=0.3u l=0.13u
XSw_vcm_n_p sample_top_n ph2e_b VCM VDD sg13_lv_pmos w=0.6u l=0.13u

* INTEGRATING SWITCHES
* PH1 shorts the two bottom plates: each top plate then gives its summing node Cs2 (INx - (INP + INN)/2)
XSw_short_n sample_bottom_p ph1_buf sample_bottom_n VSS sg13_lv_nmos w=0.3u l=0.13u
XSw_short_p sample_bottom_p ph1_b sample_bottom_n VDD sg13_lv_pmos w=0.6u l=0.13u
XSw_sum_p_n sample_top_p ph1e_buf sum_p VSS sg13_lv_nmos w=0.5u l=0.13u    ; in the loop: 150 kohm at ss_cold, a 2.7 MHz zero with Cs2
XSw_sum_p_p sample_top_p ph1e_b sum_p VDD sg13_lv_pmos w=1u l=0.13u
XSw_sum_n_n sample_top_n ph1e_buf sum_n VSS sg13_lv_nmos w=0.5u l=0.13u
XSw_sum_n_p sample_top_n ph1e_b sum_n VDD sg13_lv_pmos w=1u l=0.13u

* COMMON-MODE LOOP
* each summing node takes one capacitor charged to OUTP and one to OUTN in PH2: the difference cancels,
* and with 2 Cm = Ci2 / 2 each integration halves the common-mode error; larger Cm loads the held output
XCcm_pp cm_pp VSS cap_cmim w=8.11u l=8.11u
XCcm_np cm_np VSS cap_cmim w=8.11u l=8.11u
XCcm_nn cm_nn VSS cap_cmim w=8.11u l=8.11u
XCcm_pn cm_pn VSS cap_cmim w=8.11u l=8.11u
XSw_cm_pp_out_n cm_pp ph2_buf OUTP VSS sg13_lv_nmos w=0.3u l=0.13u  ; 25 ns on 100 fF at ss_cold
XSw_cm_pp_out_p cm_pp ph2_b OUTP VDD sg13_lv_pmos w=0.6u l=0.13u
XSw_cm_pp_sum_n cm_pp ph1e_buf sum_p VSS sg13_lv_nmos w=0.3u l=0.13u
XSw_cm_pp_sum_p cm_pp ph1e_b sum_p VDD sg13_lv_pmos w=0.6u l=0.13u
XSw_cm_np_out_n cm_np ph2_buf OUTN VSS sg13_lv_nmos w=0.3u l=0.13u
XSw_cm_np_out_p cm_np ph2_b OUTN VDD sg13_lv_pmos w=0.6u l=0.13u
XSw_cm_np_sum_n cm_np ph1e_buf sum_p VSS sg13_lv_nmos w=0.3u l=0.13u
XSw_cm_np_sum_p cm_np ph1e_b sum_p VDD sg13_lv_pmos w=0.6u l=0.13u
XSw_cm_nn_out_n cm_nn ph2_buf OUTN VSS sg13_lv_nmos w=0.3u l=0.13u
XSw_cm_nn_out_p cm_nn ph2_b OUTN VDD sg13_lv_pmos w=0.6u l=0.13u
XSw_cm_nn_sum_n cm_nn ph1e_buf sum_n VSS sg13_lv_nmos w=0.3u l=0.13u
XSw_cm_nn_sum_p cm_nn ph1e_b sum_n VDD sg13_lv_pmos w=0.6u l=0.13u
XSw_cm_pn_out_n cm_pn ph2_buf OUTP VSS sg13_lv_nmos w=0.3u l=0.13u
XSw_cm_pn_out_p cm_pn ph2_b OUTP VDD sg13_lv_pmos w=0.6u l=0.13u
XSw_cm_pn_sum_n cm_pn ph1e_buf sum_n VSS sg13_lv_nmos w=0.3u l=0.13u
XSw_cm_pn_sum_p cm_pn ph1e_b sum_n VDD sg13_lv_pmos w=0.6u l=0.13u

* WIRE LOADS
XCw_sum_p sum_p VSS cparasitic c=5f
XCw_sum_n sum_n VSS cparasitic c=5f
XCw_outp OUTP VSS cparasitic c=10f
XCw_outn OUTN VSS cparasitic c=10f
XCw_sample_top_p sample_top_p VSS cparasitic c=3f
XCw_sample_top_n sample_top_n VSS cparasitic c=3f
XCw_sample_bottom_p sample_bottom_p VSS cparasitic c=3f
XCw_sample_bottom_n sample_bottom_n VSS cparasitic c=3f
.ends int2
