* Mocza top level: the six leaf blocks wired; included by decks, never listed as a cell
* Pseudo-differential incremental zoom ADC, 1.08 .. 1.32 V. The conversion control runs outside, in d_cosim:
* it drives SEL63..SEL0, HS, HI, CHOP, RST1 and RST2 through bridges into each block's own kit buffers, and
* reads Q and PH1.

.subckt mocza VDD VSS VINP VINN VREFP VREFN CLK
+ SEL63 SEL62 SEL61 SEL60 SEL59 SEL58 SEL57 SEL56 SEL55 SEL54 SEL53 SEL52 SEL51 SEL50 SEL49 SEL48 SEL47 SEL46 SEL45 SEL44 SEL43 SEL42 SEL41 SEL40 SEL39 SEL38 SEL37 SEL36 SEL35 SEL34 SEL33 SEL32 SEL31 SEL30 SEL29 SEL28 SEL27 SEL26 SEL25 SEL24 SEL23 SEL22 SEL21 SEL20 SEL19 SEL18 SEL17 SEL16 SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+ HS HI CHOP RST1 RST2 PH1 Q

* BIAS
Xbias VDD VSS ib_int1 ib_int2 ib_comp vcm bias

* PHASES
Xclkgen VDD VSS CLK PH1 ph1b ph1e ph2 ph2b ph2e strobe clkgen

* DAC, CHOPPER AND ADDER
Xdac VDD VSS VINP VINN VREFP VREFN vcm sump sumn
+ SEL63 SEL62 SEL61 SEL60 SEL59 SEL58 SEL57 SEL56 SEL55 SEL54 SEL53 SEL52 SEL51 SEL50 SEL49 SEL48 SEL47 SEL46 SEL45 SEL44 SEL43 SEL42 SEL41 SEL40 SEL39 SEL38 SEL37 SEL36 SEL35 SEL34 SEL33 SEL32 SEL31 SEL30 SEL29 SEL28 SEL27 SEL26 SEL25 SEL24 SEL23 SEL22 SEL21 SEL20 SEL19 SEL18 SEL17 SEL16 SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+ HS HI CHOP PH1 ph1b ph1e ph2 ph2b ph2e int1p int1n int2p int2n addp addn dac

* INTEGRATORS
Xint1 VDD VSS sump sumn int1p int1n ib_int1 vcm PH1 ph1e ph2 ph2e RST1 int1
Xint2 VDD VSS int1p int1n int2p int2n ib_int2 vcm PH1 ph1e ph2 ph2e RST2 int2

* COMPARATOR
Xcomp VDD VSS addp addn strobe ib_comp Q comp

* WIRES BETWEEN BLOCKS
XCw_sump sump VSS cparasitic c=40f
XCw_sumn sumn VSS cparasitic c=40f
XCw_int1p int1p VSS cparasitic c=20f
XCw_int1n int1n VSS cparasitic c=20f
XCw_int2p int2p VSS cparasitic c=15f
XCw_int2n int2n VSS cparasitic c=15f
XCw_addp addp VSS cparasitic c=10f
XCw_addn addn VSS cparasitic c=10f
XCw_vcm vcm VSS cparasitic c=50f
XCw_ph1 PH1 VSS cparasitic c=60f
XCw_ph1b ph1b VSS cparasitic c=60f
XCw_ph1e ph1e VSS cparasitic c=40f
XCw_ph2 ph2 VSS cparasitic c=60f
XCw_ph2b ph2b VSS cparasitic c=60f
XCw_ph2e ph2e VSS cparasitic c=40f
XCw_strobe strobe VSS cparasitic c=10f
XCw_q Q VSS cparasitic c=10f
.ends mocza
