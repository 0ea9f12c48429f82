comp_decide: decision time, offset and supply current of the comparator
* BENCH: null search of the offset, then decisions 1 mV either side of it after a 0.4 V overload; supply current
* BENCH: prints decide_us offset_mv iq_ua
.include ../spice/bias.spice
.include ../spice/comp.spice

.param period = 19.53125u
.param overload = 0.4
.param overdrive = 1m
* int1 settles within 8 us of its 9.7 us phase: the input steps 1.7 us before each decision
.param settle = 1.7u
* decide = 0 holds the inputs at vcm + offset / 2 and vcm - offset / 2; decide = 1 adds the decision sequence
.param decide = 0
.param offset = 0

vdd VDD 0 {vdd}

* BIAS: the bias block on a supply of its own; iq_ua counts the comparator's IBIAS through vib
vdd_bias VDD_BIAS 0 {vdd}
xbias VDD_BIAS 0 ib_int1 ib_int2 ib_comp vcm bias
vib ib_comp IBIAS 0
xload_int1 ib_int1 ib_int1 0 0 sg13_lv_nmos w=1.5u l=8u ng=3
xload_int2 ib_int2 ib_int2 0 0 sg13_lv_nmos w=1.5u l=8u ng=3

* INPUTS
* cycle 1 decides -0.4 V, cycle 2 +1 mV, cycle 3 +0.4 V, cycle 4 -1 mV; STROBE rises at 1 us + n period
vinp inp_src 0 pwl(0 {vdd/2 - decide*overload/2 + offset/2}
+ {1u + period - settle} {vdd/2 - decide*overload/2 + offset/2}
+ {1u + period - settle + 10n} {vdd/2 + decide*overdrive/2 + offset/2}
+ {1u + 1.5*period} {vdd/2 + decide*overdrive/2 + offset/2}
+ {1u + 1.5*period + 10n} {vdd/2 + decide*overload/2 + offset/2}
+ {1u + 3*period - settle} {vdd/2 + decide*overload/2 + offset/2}
+ {1u + 3*period - settle + 10n} {vdd/2 - decide*overdrive/2 + offset/2})
vinn inn_src 0 pwl(0 {vdd/2 + decide*overload/2 - offset/2}
+ {1u + period - settle} {vdd/2 + decide*overload/2 - offset/2}
+ {1u + period - settle + 10n} {vdd/2 - decide*overdrive/2 - offset/2}
+ {1u + 1.5*period} {vdd/2 - decide*overdrive/2 - offset/2}
+ {1u + 1.5*period + 10n} {vdd/2 - decide*overload/2 - offset/2}
+ {1u + 3*period - settle} {vdd/2 - decide*overload/2 - offset/2}
+ {1u + 3*period - settle + 10n} {vdd/2 + decide*overdrive/2 - offset/2})
* the adder's source impedance and its floating node
rinp inp_src INP 1k
rinn inn_src INN 1k
cadd_p INP 0 0.3p
cadd_n INN 0 0.3p

* STROBE at 51.2 kHz
vstrobe strobe_src 0 pulse(0 {vdd} 1u 3n 3n {period/2 - 3n} {period})
rstrobe strobe_src STROBE 500
* the strobe's wire, as in the converter: without it the strobe node's time constant is 1 ps
cstrobe STROBE 0 10f

Xdut VDD 0 INP INN STROBE IBIAS Q comp

* the logic's bridge and a kit buffer
Xload_buf q_buffered Q VDD 0 sg13g2_buf_1
cload_bridge Q 0 5f
cload_buf q_buffered 0 5f

.control
save v(VDD) v(INP) v(INN) v(STROBE) v(Q) i(vdd) i(vib)

* OFFSET BY NULL SEARCH
* each step settles the preamplifier at its operating point and strobes once; the plots
* change with every run, so the bounds travel as variables
set low = -0.02
set high = 0.02
repeat 14
  let middle = ($low + $high)/2
  set middle_text = "$&middle"
  alterparam offset = $middle_text
  reset
  tran 10n 1.5u
  meas tran vsupply find v(VDD) at=0.5u
  meas tran q_step find v(Q) at=1.45u
  if q_step > vsupply/2
    set high = $middle_text
  else
    set low = $middle_text
  end
end
let trip = ($low + $high)/2
set trip_text = "$&trip"
let offset_mv = trip*1e3
set offset_text = "$&offset_mv"

* DECISION AND SUPPLY CURRENT
* the overdrive is taken from the trip point, so a sample's offset does not flip the answer
alterparam decide = 1
alterparam offset = $trip_text
reset
tran 10n 62u
meas tran vsupply find v(VDD) at=0.5u
let half = vsupply/2
meas tran t_strobe2 when v(STROBE)=$&half rise=2
meas tran t_strobe4 when v(STROBE)=$&half rise=4
meas tran t_rise when v(Q)=$&half rise=1 td=$&t_strobe2
meas tran t_fall when v(Q)=$&half fall=1 td=$&t_strobe4
* Q must hold through the reset half of the cycle
meas tran q_held1 find v(Q) at=39.5u
meas tran q_held0 find v(Q) at=61.5u
let decide_up = (t_rise - t_strobe2)*1e6
let decide_down = (t_fall - t_strobe4)*1e6
let decide_us = decide_up
if decide_down > decide_up
  let decide_us = decide_down
end
if q_held1 < half
  let decide_us = 99
end
if q_held0 > half
  let decide_us = 99
end
* two whole cycles, each with one decision and one reset
meas tran charge integ i(vdd) from=1.5u to=40.5625u
meas tran bias_charge integ i(vib) from=1.5u to=40.5625u
let iq_ua = (bias_charge - charge)/39.0625u*1e6

echo "decide_us = $&decide_us"
echo "offset_mv = $offset_text"
echo "iq_ua = $&iq_ua"
.endc
.end
