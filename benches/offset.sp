offset: unchopped, untrimmed input offset of int1 with the whole DAC, by charge balance
* BENCH: zero input, the DAC at mid-scale (32 units up in each half, HS = HI = 0), real chopper and switches, every
* unit drawn. Cycle 0 opens with a short PH1 in which int1 is cleared, and its integration is not counted; cycle 1
* auto-zeroes and integrates once, so offset_uv = dV1 / (Cs/Ci), with V1 read 100 ns before each PH2 ends.
* dac_share_uv is the charge that the units' own capacitances leave at mid-scale, referred to the input;
* int1_share_uv is the rest of the offset.
.include ../spice/bias.spice
.include ../spice/clkgen.spice
.include ../spice/dac.spice
.include ../spice/int1.spice

.param period=19.53125u edge=5n
.param t_ph2a=2u t_ph1b={t_ph2a+period/2} t_ph2b={t_ph1b+period/2} t_ph1c={t_ph2b+period/2}

* SUPPLY, REFERENCES AND INPUT; the input pins carry 1 pF of pad and ESD, the clock a kit buffer's 1 kohm and 50 fF
vdd VDD 0 {vdd}
* each reference decoupled at its pin, as in the conversion: 100 ohm alone into the rails' few tens of fF stopped
* samples with "timestep too small" on VREFP as the DAC's rails switched (doc/failures.md)
vrefp vrefp_src 0 {vrefp}
rrefp vrefp_src VREFP 100
crefp VREFP 0 1n
vrefn vrefn_src 0 {vrefn}
rrefn vrefn_src VREFN 100
crefn VREFN 0 1n
vinp vinp_src 0 0.6
rinp vinp_src VINP 1k
cinp VINP 0 1p
vinn vinn_src 0 0.6
rinn vinn_src VINN 1k
cinn VINN 0 1p

* CLOCK: PH1 from 0 to 2 us, then whole phases; RST falls in the PH2 of cycle 0
vclk clk_src 0 pwl(0 {vdd} {t_ph2a} {vdd} {t_ph2a+edge} 0 {t_ph1b} 0 {t_ph1b+edge} {vdd} {t_ph2b} {vdd} {t_ph2b+edge} 0
+ {t_ph1c} 0 {t_ph1c+edge} {vdd})
rclk clk_src CLK 1k
XCw_clk CLK 0 cparasitic c=50f
vrst rst_src 0 pwl(0 {vdd} {t_ph2a+1u} {vdd} {t_ph2a+1u+edge} 0)
rrst rst_src RST 500

* MID-SCALE SELECT, HALF UNIT AND CHOP AT REST
* SEL63..SEL32 low and SEL31..SEL0 high: units 0 to 31 of the P half and 32 to 63 of the N half go to VREFP
vsel_high sel_high_src 0 {vdd}
rsel_high sel_high_src sel_high 100
vsel_low sel_low_src 0 0
rsel_low sel_low_src sel_low 100
rhs HS sel_low 100
rhi HI sel_low 100
rchop CHOP sel_low 100

xbias VDD 0 IBIAS ib_int2 ib_comp VCM bias
xclkgen VDD 0 CLK PH1 PH1B PH1E PH2 PH2B PH2E STROBE clkgen
xdac VDD 0 VINP VINN VREFP VREFN VCM SUMP SUMN
+ sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_high sel_high sel_high sel_high sel_high sel_high sel_high sel_high sel_high sel_high sel_high sel_high sel_high sel_high sel_high sel_high sel_high sel_high sel_high sel_high sel_high sel_high sel_high sel_high sel_high sel_high sel_high sel_high sel_high sel_high sel_high sel_high
+ HS HI CHOP PH1 PH1B PH1E PH2 PH2B PH2E OUTP OUTN VCM VCM ADDP ADDN dac
xint1 VDD 0 SUMP SUMN OUTP OUTN IBIAS VCM PH1 PH1E PH2 PH2E RST int1

* NEXT STAGES: int2's bias sink and sampling capacitance, the comparator's bias sink and inputs
xload_int2 ib_int2 ib_int2 0 0 sg13_lv_nmos w=1.5u l=8u ng=3
xload_comp ib_comp ib_comp 0 0 sg13_lv_nmos w=1.5u l=8u ng=3
cint2_p OUTP 0 0.4p
cint2_n OUTN 0 0.4p
ccomp_p ADDP 0 75f
ccomp_n ADDN 0 75f

* SOLVER
* the operating point's direct solve does not converge in its 100 iterations (every transistor starts off at zero
* bias and clkgen's nodes float) and ngspice falls back to gmin stepping: go there at once (ss_cold sample 1:
* 1,028 iterations against 1,129)
.options klu noopiter
.control
save v(OUTP) v(OUTN)
* times: PH2 of cycle 0 ends at 11.7656 us, PH2 of cycle 1 at 31.2969 us
* first step tstep/100 = 10 fs: ngspice picks the solver's pivots on the first step and keeps them, and a 1 ns
* first step (tstep = 100n) stopped ss_cold sample 6 in clkgen's slow edge at 11.81 us (doc/failures.md)
tran 1p 31.21u 0 500n
let v1 = v(OUTP) - v(OUTN)
meas tran v1_first find v1 at=11.6656u
meas tran v1_last find v1 at=31.1969u
* Cs/Ci = 2 and one integration
let offset_uv = (v1_last - v1_first) / 2 * 1e6

* DAC SHARE
* A unit's cap_cmim core holds its mismatch draw once the circuit is set up. A unit at VREFP moves
* C (VREFP - VIN) onto its summing node, one at VREFN takes C (VIN - VREFN). An input VIN takes Cs VIN from
* the P half less the N half, so the DAC alone acts as minus that net charge over the mean Cs.
let up = @vrefp[dc] - @vinp[dc]
let down = @vinp[dc] - @vrefn[dc]
let charge = 0
let cs = 0
let index = 0
repeat 64
  set unit = "$&index"
  let cp = @c.xdac.xunit_p{$unit}.xcunit.c1[capacitance]
  let cn = @c.xdac.xunit_n{$unit}.xcunit.c1[capacitance]
  if index < 32
    let charge = charge + cp*up + cn*down
  else
    let charge = charge - cp*down - cn*up
  end
  let cs = cs + (cp + cn)/2
  let index = index + 1
end
if cs < 5e-12
  echo "Error: the unit capacitances read $&cs F in all, not 5.8 to 7.1 pF"
end
let dac_share_uv = -charge/cs * 1e6
let int1_share_uv = offset_uv - dac_share_uv
echo "offset_uv = $&offset_uv"
echo "dac_share_uv = $&dac_share_uv"
echo "int1_share_uv = $&int1_share_uv"
.endc
.end
