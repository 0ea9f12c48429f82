.subckt comp VDD VSS INP INN STROBE IBIAS Q

* BIAS MIRROR
XMbias IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=5u      ; nmos L=5u gm/ID=22 tt: 105 nA/um -> W=1u takes the 100 nA input
XMtail1 tail1 IBIAS VSS VSS sg13_lv_nmos w=2u l=5u     ; nmos L=5u gm/ID=22 tt: 105 nA/um -> W=2u mirrors 200 nA for the first stage
XMtail2 tail2 IBIAS VSS VSS sg13_lv_nmos w=2u l=5u     ; nmos L=5u gm/ID=22 tt: 105 nA/um -> W=2u mirrors 200 nA for the second stage

* FIRST STAGE
* the input pair sets the offset: 3.9 mV um / sqrt(40 um2) = 0.62 mV a device, 0.87 mV for the pair
XMin1p out1n INP tail1 VSS sg13_lv_nmos w=8u l=5u      ; nmos L=5u gm/ID=27.5 tt: 30 nA/um, the plateau -> W=8u for area, gm = 2.75 uS at 100 nA
XMin1n out1p INN tail1 VSS sg13_lv_nmos w=8u l=5u      ; nmos L=5u gm/ID=27.5 tt: 30 nA/um, the plateau -> W=8u for area, gm = 2.75 uS at 100 nA
XMload1p out1p out1p VDD VDD sg13_lv_pmos w=0.7u l=5u  ; pmos L=5u gm/ID=15 tt: 96 nA/um -> W=0.7u takes 67 nA, gm = 1.0 uS
XMload1n out1n out1n VDD VDD sg13_lv_pmos w=0.7u l=5u  ; pmos L=5u gm/ID=15 tt: 96 nA/um -> W=0.7u takes 67 nA, gm = 1.0 uS
* cross-coupled half-size loads cancel half of the diode conductance: gain 2.75 / (1.0 - 0.5) = 5.5
XMcross1p out1p out1n VDD VDD sg13_lv_pmos w=0.35u l=5u ; pmos L=5u gm/ID=15 tt: 96 nA/um -> W=0.35u takes 33 nA, gm = 0.5 uS
XMcross1n out1n out1p VDD VDD sg13_lv_pmos w=0.35u l=5u ; pmos L=5u gm/ID=15 tt: 96 nA/um -> W=0.35u takes 33 nA, gm = 0.5 uS

* SECOND STAGE
XMin2p out2n out1p tail2 VSS sg13_lv_nmos w=4u l=2u    ; nmos L=2u gm/ID=27.5 tt: 71 nA/um, the plateau -> W=4u at 100 nA; 2 mV pair offset, / 5.5 at the input
XMin2n out2p out1n tail2 VSS sg13_lv_nmos w=4u l=2u    ; nmos L=2u gm/ID=27.5 tt: 71 nA/um, the plateau -> W=4u at 100 nA; 2 mV pair offset, / 5.5 at the input
XMload2p out2p out2p VDD VDD sg13_lv_pmos w=0.7u l=5u  ; pmos L=5u gm/ID=15 tt: 96 nA/um -> W=0.7u takes 67 nA, as stage one
XMload2n out2n out2n VDD VDD sg13_lv_pmos w=0.7u l=5u  ; pmos L=5u gm/ID=15 tt: 96 nA/um -> W=0.7u takes 67 nA, as stage one
XMcross2p out2p out2n VDD VDD sg13_lv_pmos w=0.35u l=5u ; pmos L=5u gm/ID=15 tt: 96 nA/um -> W=0.35u takes 33 nA, as stage one
XMcross2n out2n out2p VDD VDD sg13_lv_pmos w=0.35u l=5u ; pmos L=5u gm/ID=15 tt: 96 nA/um -> W=0.35u takes 33 nA, as stage one

* SELF-TIMED STROBE
* The latch evaluates from STROBE rising until a wait after its first node has fallen, then resets for the rest of
* the strobe: it is bistable for some 10 ns, well before the PH1 edge, and the NOR latch below holds Q through the
* phase edges. The wait outlasts the regeneration (12 ns at 0.1 mV, ss_cold), so an early fall of the common dip
* below one inverter's threshold is overruled by the latch before the reset, as it was with a strobe-long evaluation.
Xbuf_strobe strobe_buf STROBE VDD VSS sg13g2_buf_1
Xdetect detect_b decided_p decided_n VDD VSS sg13g2_nor2_1
Xwait_drive wait_drive detect_b VDD VSS sg13g2_inv_1
XR_wait wait_drive wait VSS rhigh w=0.5u l=46u              ; 135 kohm x 100 fF: 9.5 ns to half supply at tt
XC_wait wait VSS cap_cmim w=8.11u l=8.11u
Xwait_sense done_set_b wait VDD VSS sg13g2_inv_1
Xdone done done_set_b done_b VDD VSS sg13g2_nand2_1
Xdone_b done_b done strobe_buf VDD VSS sg13g2_nand2_1
Xdrv_clock clock strobe_buf done_b VDD VSS sg13g2_and2_1

* STRONGARM LATCH
* out2p is high when INP > INN and pulls latch_p low, which sets Q
XMsa_tail sa_tail clock VSS VSS sg13_lv_nmos w=2u l=0.13u     ; nmos L=0.13u gm/ID=5 tt: 100 uA/um -> W=2u, a switch that passes the pair's current
XMsa_inp sa_p out2p sa_tail VSS sg13_lv_nmos w=2u l=0.5u     ; nmos L=0.5u gm/ID=10 tt: 9.8 uA/um -> W=2u, 5.5 mV pair offset, / 31 at the input
XMsa_inn sa_n out2n sa_tail VSS sg13_lv_nmos w=2u l=0.5u     ; nmos L=0.5u gm/ID=10 tt: 9.8 uA/um -> W=2u, 5.5 mV pair offset, / 31 at the input
XMsa_np latch_p latch_n sa_p VSS sg13_lv_nmos w=1u l=0.13u    ; nmos L=0.13u gm/ID=5 tt: 100 uA/um -> W=1u
XMsa_nn latch_n latch_p sa_n VSS sg13_lv_nmos w=1u l=0.13u    ; nmos L=0.13u gm/ID=5 tt: 100 uA/um -> W=1u
XMsa_pp latch_p latch_n VDD VDD sg13_lv_pmos w=1u l=0.13u     ; pmos L=0.13u gm/ID=5 tt: 35 uA/um -> W=1u restores the high side
XMsa_pn latch_n latch_p VDD VDD sg13_lv_pmos w=1u l=0.13u     ; pmos L=0.13u gm/ID=5 tt: 35 uA/um -> W=1u restores the high side
* The latch nodes carry 100 fF each: regeneration then takes 8 ns at 1 mV and 12 ns at 0.1 mV (ss_cold), each node's
* 100 fC swing is seen by the simulator's step control, and the reset's charge sharing with the pair's drains dips
* the high node by under 5 %.
XCl_p latch_p VSS cap_cmim w=8.11u l=8.11u                     ; 100 fF, as a DAC unit
XCl_n latch_n VSS cap_cmim w=8.11u l=8.11u

* LATCH RESET
XMrst_p latch_p clock VDD VDD sg13_lv_pmos w=1u l=0.13u       ; pmos L=0.13u gm/ID=5 tt: 35 uA/um -> W=1u precharges 100 fF in a few ns
XMrst_n latch_n clock VDD VDD sg13_lv_pmos w=1u l=0.13u       ; pmos L=0.13u gm/ID=5 tt: 35 uA/um -> W=1u precharges 100 fF in a few ns
XMrst_sp sa_p clock VDD VDD sg13_lv_pmos w=0.5u l=0.13u       ; pmos L=0.13u gm/ID=5 tt: 35 uA/um -> W=0.5u clears the pair's drains
XMrst_sn sa_n clock VDD VDD sg13_lv_pmos w=0.5u l=0.13u       ; pmos L=0.13u gm/ID=5 tt: 35 uA/um -> W=0.5u clears the pair's drains

* OUTPUT LATCH
* Equal inverters load both latch nodes. Only the node that falls sets or clears the NOR latch; at reset the other
* input is already low, so one input releases at a time and Q holds until the next decision. The latch nodes' common
* dip stays above 0.55 V at 10 uV of input (ss_cold), over the inverters' threshold.
Xsense_p decided_p latch_p VDD VSS sg13g2_inv_1
Xsense_n decided_n latch_n VDD VSS sg13g2_inv_1
Xhold_q Q decided_n q_b VDD VSS sg13g2_nor2_1
Xhold_q_b q_b decided_p Q VDD VSS sg13g2_nor2_1
* 200 fF on each latch output: a flip of Q moves 240 fC, three times the 7 x 10 fC that the conversion's step control
* lets pass in one step; a 72 fC latch flipped unseen (doc/failures.md)
XCq Q VSS cap_cmim w=11.47u l=11.47u
XCq_b q_b VSS cap_cmim w=11.47u l=11.47u

* WIRE LOADS
* IBIAS runs from the bias block
XCw_ibias IBIAS VSS cparasitic c=20f
XCw_tail1 tail1 VSS cparasitic c=2f
XCw_tail2 tail2 VSS cparasitic c=2f
XCw_out1p out1p VSS cparasitic c=3f
XCw_out1n out1n VSS cparasitic c=3f
XCw_out2p out2p VSS cparasitic c=3f
XCw_out2n out2n VSS cparasitic c=3f
* The latch's logic nodes carry 10 fF each, a route across the comparator. With a few fF of gate charge alone, 2 or 3
* of comp_decide's 20 samples stopped at a STROBE edge; with these all 20 run (doc/failures.md).
XCw_decided_p decided_p VSS cparasitic c=10f
XCw_decided_n decided_n VSS cparasitic c=10f
XCw_detect_b detect_b VSS cparasitic c=10f
XCw_wait_drive wait_drive VSS cparasitic c=10f
XCw_done_set_b done_set_b VSS cparasitic c=10f
XCw_done done VSS cparasitic c=10f
XCw_done_b done_b VSS cparasitic c=10f
XCw_strobe_buf strobe_buf VSS cparasitic c=10f
XCw_clock clock VSS cparasitic c=10f
.ends comp
