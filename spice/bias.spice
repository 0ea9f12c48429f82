.subckt bias VDD VSS IB_INT1 IB_INT2 IB_COMP VCM
* The core current is n*UT*ln(8)/Rs, so the gm of the weak-inversion devices it feeds follows 1/Rs alone.

* BETA MULTIPLIER
XMn_unit vn vn VSS VSS sg13_lv_nmos w=2u l=5u ng=2              ; nmos L=5u gm/ID=25 tt: 56 nA/um, gm/gds 41 -> W=2u for 100 nA, weak inversion
XMn_wide vp vn rs VSS sg13_lv_nmos w=16u l=5u ng=16             ; K = 8 fingers of 1u: 75 mV across Rs
XRs rs VSS VSS rppd w=0.5u l=1450u                              ; 0.75 Mohm: rppd keeps the current within -22 % .. +41 % over the corners
XMp_unit vn vp VDD VDD sg13_lv_pmos w=1u l=5u ng=2              ; pmos L=5u gm/ID=15 tt: 95 nA/um, gm/gds 252 -> W=1u for 100 nA
XMp_wide vp vp VDD VDD sg13_lv_pmos w=1u l=5u ng=2              ; as XMp_unit

* START-UP
* The pull-up runs from the mid-supply reference, which conducts at any supply; once the core runs, XMsense
* holds su low and XMkick is off.
XMpull_a su_a vref VDD VDD sg13_lv_pmos w=0.15u l=8u            ; three pmos L=8u in series act as L=24u: 23 nA at tt
XMpull_b su_b vref su_a VDD sg13_lv_pmos w=0.15u l=8u
XMpull_c su vref su_b VDD sg13_lv_pmos w=0.15u l=8u             ; pmos L=8u gm/ID=10 tt: 169 nA/um at the bottom device
XMsense su vn VSS VSS sg13_lv_nmos w=2u l=5u ng=2               ; copy of XMn_unit: sinks up to 100 nA, four times the pull-up
XMkick vp su VSS VSS sg13_lv_nmos w=0.5u l=1u                   ; pulls the PMOS gates down until the core conducts

* OUTPUT MIRRORS
XMout_int1 IB_INT1 vp VDD VDD sg13_lv_pmos w=1u l=5u ng=2       ; copy of XMp_wide: 100 nA
XMout_int2 IB_INT2 vp VDD VDD sg13_lv_pmos w=1u l=5u ng=2       ; copy of XMp_wide: 100 nA
XMout_comp IB_COMP vp VDD VDD sg13_lv_pmos w=1u l=5u ng=2       ; copy of XMp_wide: 100 nA

* MID-SUPPLY REFERENCE
* A diode stack across the supply; sized so that it halves the supply within -18 .. +35 mV over the corners.
XMref_pa rp1 vref VDD VDD sg13_lv_pmos w=0.3u l=8u              ; two pmos L=8u in series: 69 nA at tt
XMref_pb vref vref rp1 VDD sg13_lv_pmos w=0.3u l=8u             ; pmos L=8u gm/ID=10 tt: 169 nA/um at the bottom device
XMref_n1 vref vref rn1 VSS sg13_lv_nmos w=0.15u l=8u            ; eight nmos L=8u in series act as L=64u
XMref_n2 rn1 vref rn2 VSS sg13_lv_nmos w=0.15u l=8u             ; nmos L=8u gm/ID=12 tt: 445 nA/um at the top device
XMref_n3 rn2 vref rn3 VSS sg13_lv_nmos w=0.15u l=8u
XMref_n4 rn3 vref rn4 VSS sg13_lv_nmos w=0.15u l=8u
XMref_n5 rn4 vref rn5 VSS sg13_lv_nmos w=0.15u l=8u
XMref_n6 rn5 vref rn6 VSS sg13_lv_nmos w=0.15u l=8u
XMref_n7 rn6 vref rn7 VSS sg13_lv_nmos w=0.15u l=8u
XMref_n8 rn7 vref VSS VSS sg13_lv_nmos w=0.15u l=8u

* VCM BUFFER
* Replica diodes stacked on vref bias a push-pull follower pair at twice their current; the replica currents
* into and out of vref cancel, so vref stays at the stack's level.
XMsrc_gn gn vp VDD VDD sg13_lv_pmos w=0.5u l=5u                 ; one finger of XMp_wide: 50 nA
XMrep_n gn gn vref VSS sg13_lv_nmos w=1u l=2u                   ; nmos L=2u gm/ID=25 tt: 135 nA/um -> W=1u at 50 nA, weak inversion
XMrep_p vref gp gp VDD sg13_lv_pmos w=2u l=1u                   ; pmos L=1u gm/ID=25 tt: 72 nA/um -> W=2u at 50 nA, weak inversion
XMsnk_gp gp vn VSS VSS sg13_lv_nmos w=1u l=5u                   ; one finger of XMn_unit: 50 nA
XMfol_n VDD gn VCM VSS sg13_lv_nmos w=2u l=2u ng=2              ; two fingers of XMrep_n: 117 nA
XMfol_p VSS gp VCM VDD sg13_lv_pmos w=4u l=1u ng=2              ; two fingers of XMrep_p: 117 nA, 1/(gm_n + gm_p) = 150 kohm
XCvcm VCM VSS cap_cmim w=51.6u l=51.6u                          ; 4 pF: a 30 fC kick is 7.5 mV
.ends bias
