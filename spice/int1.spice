.subckt int1 VDD VSS SUMP SUMN OUTP OUTN IBIAS VCM PH1 PH1E PH2 PH2E RST
* In PH1 Mp22/Mn22 pass the floating-source current and each gate is diode-connected through its cascode, so
* Mp1 and Mn1 store gate voltages for the same current; in PH2 Mp21/Mn21 take over at that current.

* PHASE BUFFERS
* PH2E is not used: the cascode swap and the common-mode capacitors follow PH1 and PH2.
Xbuf_ph1e_b ph1e_b PH1E VDD VSS sg13g2_inv_1
Xbuf_ph1e ph1e_buf ph1e_b VDD VSS sg13g2_inv_1
Xbuf_ph1_b ph1_b PH1 VDD VSS sg13g2_inv_1
Xbuf_ph1 ph1_buf ph1_b VDD VSS sg13g2_inv_1
Xbuf_ph2_b ph2_b PH2 VDD VSS sg13g2_inv_1
Xbuf_ph2 ph2_buf ph2_b VDD VSS sg13g2_inv_1
Xbuf_rst_b rst_b RST VDD VSS sg13g2_inv_1
Xbuf_rst rst_buf rst_b VDD VSS sg13g2_inv_1
Xgate_clear_b clear_b rst_buf ph1e_buf VDD VSS sg13g2_nand2_1
Xgate_clear clear clear_b VDD VSS sg13g2_inv_1

* BIAS MIRRORS
XMib IBIAS IBIAS VSS VSS sg13_lv_nmos w=1.5u l=8u ng=3          ; nmos L=8u gm/ID=22 tt: 65 nA/um, gm/gds 46 -> 3 fingers of 0.5u for 100 nA
XMsink_ref vbp IBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u           ; one finger of XMib: 40 nA with its higher drain (DIBL)
XMref vbp vbp VDD VDD sg13_lv_pmos w=0.5u l=5u                  ; pmos L=5u gm/ID=17 tt: 66 nA/um, gm/gds 299 -> W=0.5u for 40 nA
XMsource_float vbf vbp VDD VDD sg13_lv_pmos w=0.5u l=5u         ; copy of XMref: 40 nA into the floating-source replica
XMsource_cn vcn vbp VDD VDD sg13_lv_pmos w=0.5u l=5u            ; copy of XMref: 40 nA into the NMOS cascode bias
XMsink_cp vcp IBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u            ; one finger of XMib: 37 nA out of the PMOS cascode bias

* FLOATING-SOURCE REPLICA
* VBF = Vgs(Mn1) + Vgs(M1) at 1/19 of their current, so M1 sets 19 x 40 nA = 0.79 uA in each half.
XM1_rep vbf vbf rf VSS sg13_lv_nmos w=0.15u l=2u                ; one finger of XM1_p/n (0.15u each), nmos L=2u gm/ID=22
XMn1_rep rf rf VSS VSS sg13_lv_nmos w=0.4u l=3u                 ; one finger of XMn1_p/n (0.4u each), nmos L=3u gm/ID=24
XCd_float vbf VSS cap_cmim w=18.2u l=18.2u                      ; 0.5 pF: holds VBF against the M1 drain swing

* CASCODE BIAS
* Long stacks in moderate inversion set the drains of Mn1 and Mp1 about 0.2 V from their rails at every corner.
XMcn_a vcn vcn cn1 VSS sg13_lv_nmos w=0.15u l=8u                ; seven nmos L=8u in series act as L=56u: at 40 nA
XMcn_b cn1 vcn cn2 VSS sg13_lv_nmos w=0.15u l=8u                ; the stack sits at Vgs(Mn21) + 0.2 V
XMcn_c cn2 vcn cn3 VSS sg13_lv_nmos w=0.15u l=8u
XMcn_d cn3 vcn cn4 VSS sg13_lv_nmos w=0.15u l=8u
XMcn_e cn4 vcn cn5 VSS sg13_lv_nmos w=0.15u l=8u
XMcn_f cn5 vcn cn6 VSS sg13_lv_nmos w=0.15u l=8u
XMcn_g cn6 vcn VSS VSS sg13_lv_nmos w=0.15u l=8u                ; nmos L=8u gm/ID=14 tt: 292 nA/um at the top device
XMcp_a cp1 vcp VDD VDD sg13_lv_pmos w=0.15u l=8u                ; three pmos L=8u in series act as L=24u: at 37 nA
XMcp_b cp2 vcp cp1 VDD sg13_lv_pmos w=0.15u l=8u                ; the stack sits at Vsg(Mp21) + 0.2 V
XMcp_c vcp vcp cp2 VDD sg13_lv_pmos w=0.15u l=8u                ; pmos L=8u gm/ID=10 tt: 169 nA/um at the bottom device
XCd_cn vcn VSS cap_cmim w=11.5u l=11.5u                         ; 0.2 pF: a larger one recovers slower from the swap
XCd_cp vcp VDD cap_cmim w=11.5u l=11.5u                         ; 0.2 pF, as XCd_cn

* CASCODE SWAP
* Each cascode gate goes to its bias through a transmission gate (a single PMOS cannot pass VCP at ss_cold).
* In the non-overlap gaps the two gates of each pair share their charge, which halves what the bias line
* must supply at the swap.
Xgate_gap gap ph1_buf ph2_buf VDD VSS sg13g2_nor2_1
Xgate_gap_b gap_b gap VDD VSS sg13g2_inv_1
XSw_cn21_on_n gcn21 ph2_buf vcn VSS sg13_lv_nmos w=0.2u l=0.13u     ; nmos L=0.13u gm/ID=10: 23 uA/um, a few hundred fF to move
XSw_cn21_on_p gcn21 ph2_b vcn VDD sg13_lv_pmos w=0.2u l=0.13u   ; pmos L=0.13u gm/ID=10: 9 uA/um, as above
XSw_cn21_off gcn21 ph1_buf VSS VSS sg13_lv_nmos w=0.2u l=0.13u      ; Mn21 off in PH1: the output holds on Ci
XSw_cn22_on_n gcn22 ph1_buf vcn VSS sg13_lv_nmos w=0.2u l=0.13u
XSw_cn22_on_p gcn22 ph1_b vcn VDD sg13_lv_pmos w=0.2u l=0.13u
XSw_cn22_off gcn22 ph2_buf VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XSw_cn_share_n gcn21 gap gcn22 VSS sg13_lv_nmos w=0.5u l=0.13u  ; shares the pair's charge within the 10 ns gap
XSw_cn_share_p gcn21 gap_b gcn22 VDD sg13_lv_pmos w=0.5u l=0.13u
XSw_cp21_on_n gcp21 ph2_buf vcp VSS sg13_lv_nmos w=0.2u l=0.13u
XSw_cp21_on_p gcp21 ph2_b vcp VDD sg13_lv_pmos w=0.2u l=0.13u
XSw_cp21_off gcp21 ph1_b VDD VDD sg13_lv_pmos w=0.2u l=0.13u
XSw_cp22_on_n gcp22 ph1_buf vcp VSS sg13_lv_nmos w=0.2u l=0.13u
XSw_cp22_on_p gcp22 ph1_b vcp VDD sg13_lv_pmos w=0.2u l=0.13u
XSw_cp22_off gcp22 ph2_b VDD VDD sg13_lv_pmos w=0.2u l=0.13u
XSw_cp_share_n gcp21 gap gcp22 VSS sg13_lv_nmos w=0.5u l=0.13u
XSw_cp_share_p gcp21 gap_b gcp22 VDD sg13_lv_pmos w=0.5u l=0.13u

* P HALF
XMp1_p xp_p gp_p VDD VDD sg13_lv_pmos w=16u l=1u                ; pmos L=1u gm/ID=25 tt: 72 nA/um, gm/gds 228 -> W=16u at 0.79 uA
XMp21_p OUTP gcp21 xp_p VDD sg13_lv_pmos w=4u l=2u              ; pmos L=2u gm/ID=20 tt: 96 nA/um -> W=4u at 0.79 uA; area for matching with Mp22
XMp22_p fp_p gcp22 xp_p VDD sg13_lv_pmos w=4u l=2u              ; same as XMp21_p so that Mp1 sees one drain voltage in both phases
XM1_p fp_p vbf fn_p VSS sg13_lv_nmos w=2.85u l=2u ng=19         ; nmos L=2u gm/ID=22 tt: 249 nA/um -> 19 x 0.15u for 0.79 uA
XMn22_p fn_p gcn22 xn_p VSS sg13_lv_nmos w=4u l=5u              ; same as XMn21_p so that Mn1 sees one drain voltage in both phases
XMn21_p OUTP gcn21 xn_p VSS sg13_lv_nmos w=4u l=5u              ; nmos L=5u gm/ID=18 tt: 216 nA/um, gm/gds 39 -> W=4u at 0.79 uA; area for matching
XMn1_p xn_p gn_p VSS VSS sg13_lv_nmos w=7.6u l=3u ng=19         ; nmos L=3u gm/ID=24 tt: 113 nA/um, gm/gds 35 -> 19 x 0.4u for 0.79 uA
XSw_gp_p gp_p ph1e_b fp_p VDD sg13_lv_pmos w=0.15u l=0.13u      ; minimum switch: about 0.05 fC on the 2 pF Cc
XSw_gn_p gn_p ph1e_buf fn_p VSS sg13_lv_nmos w=0.15u l=0.13u        ; minimum switch, as XSw_gp_p
XCc_gp_p gp_p SUMP cap_cmim w=36.46u l=36.46u                   ; 2 pF: 0.95 of the summing-node swing reaches the gate
XCc_gn_p gn_p SUMP cap_cmim w=36.46u l=36.46u                   ; 2 pF, as XCc_gp_p
XSw_sum_n_p SUMP ph1e_buf VCM VSS sg13_lv_nmos w=2u l=0.13u         ; transmission gate: settles the DAC's 6.45 pF well inside PH1
XSw_sum_p_p SUMP ph1e_b VCM VDD sg13_lv_pmos w=2u l=0.13u
XCi_p SUMP OUTP cap_cmim w=46.13u l=46.13u                      ; Ci = 3.2 pF, top plate on the summing node
XSw_clear_n_p OUTP clear SUMP VSS sg13_lv_nmos w=0.5u l=0.13u   ; clears Ci in PH1 while RST is high
XSw_clear_p_p OUTP clear_b SUMP VDD sg13_lv_pmos w=0.5u l=0.13u
XSw_cmo_n_p cmp ph2_buf OUTP VSS sg13_lv_nmos w=4u l=0.13u          ; wide: with 0.5u the switch and 3.2 pF made a slow doublet at ss_cold
XSw_cmo_p_p cmp ph2_b OUTP VDD sg13_lv_pmos w=4u l=0.13u
XSw_cmv_n_p cmp ph1_buf VCM VSS sg13_lv_nmos w=0.5u l=0.13u         ; resets the common-mode capacitors to VCM in PH1
XSw_cmv_p_p cmp ph1_b VCM VDD sg13_lv_pmos w=0.5u l=0.13u
XCcm_pp SUMP cmp cap_cmim w=32.61u l=32.61u                     ; 1.6 pF: 2 x 1.6 pF returns 160 fC a cycle at 50 mV of output common mode
XCcm_pn SUMN cmp cap_cmim w=32.61u l=32.61u                     ; 1.6 pF, the same charge into the other half

* N HALF
XMp1_n xp_n gp_n VDD VDD sg13_lv_pmos w=16u l=1u                ; as XMp1_p
XMp21_n OUTN gcp21 xp_n VDD sg13_lv_pmos w=4u l=2u              ; as XMp21_p
XMp22_n fp_n gcp22 xp_n VDD sg13_lv_pmos w=4u l=2u              ; as XMp22_p
XM1_n fp_n vbf fn_n VSS sg13_lv_nmos w=2.85u l=2u ng=19         ; as XM1_p
XMn22_n fn_n gcn22 xn_n VSS sg13_lv_nmos w=4u l=5u              ; as XMn22_p
XMn21_n OUTN gcn21 xn_n VSS sg13_lv_nmos w=4u l=5u              ; as XMn21_p
XMn1_n xn_n gn_n VSS VSS sg13_lv_nmos w=7.6u l=3u ng=19         ; as XMn1_p
XSw_gp_n gp_n ph1e_b fp_n VDD sg13_lv_pmos w=0.15u l=0.13u      ; as XSw_gp_p
XSw_gn_n gn_n ph1e_buf fn_n VSS sg13_lv_nmos w=0.15u l=0.13u        ; as XSw_gn_p
XCc_gp_n gp_n SUMN cap_cmim w=36.46u l=36.46u                   ; 2 pF
XCc_gn_n gn_n SUMN cap_cmim w=36.46u l=36.46u                   ; 2 pF
XSw_sum_n_n SUMN ph1e_buf VCM VSS sg13_lv_nmos w=2u l=0.13u         ; as XSw_sum_n_p
XSw_sum_p_n SUMN ph1e_b VCM VDD sg13_lv_pmos w=2u l=0.13u
XCi_n SUMN OUTN cap_cmim w=46.13u l=46.13u                      ; Ci = 3.2 pF
XSw_clear_n_n OUTN clear SUMN VSS sg13_lv_nmos w=0.5u l=0.13u
XSw_clear_p_n OUTN clear_b SUMN VDD sg13_lv_pmos w=0.5u l=0.13u
XSw_cmo_n_n cmn ph2_buf OUTN VSS sg13_lv_nmos w=4u l=0.13u          ; as XSw_cmo_n_p
XSw_cmo_p_n cmn ph2_b OUTN VDD sg13_lv_pmos w=4u l=0.13u
XSw_cmv_n_n cmn ph1_buf VCM VSS sg13_lv_nmos w=0.5u l=0.13u
XSw_cmv_p_n cmn ph1_b VCM VDD sg13_lv_pmos w=0.5u l=0.13u
XCcm_np SUMP cmn cap_cmim w=32.61u l=32.61u                     ; 1.6 pF
XCcm_nn SUMN cmn cap_cmim w=32.61u l=32.61u                     ; 1.6 pF
.ends int1
