# Mocza

Mocza is a 1.2 V incremental zoom ADC for IHP SG13G2 (sg13_lv devices, cap_cmim capacitors), for the sensor hub of
a wearable patch. It converts a +-0.8 V differential input in 40 ms: a 6-bit coarse SAR, run through the first
integrator, picks two references two coarse LSBs apart, and a 1-bit second-order incremental delta-sigma modulator
resolves the input between them. The design carries "A 6.3 uW 20 bit Incremental Zoom-ADC with 6 ppm INL and 1 uV
Offset" (IEEE JSSC, 2013) from 0.16 um and 1.8 V to SG13G2 at 1.2 V. Its first integrator is the paper's
dynamically biased cascoded inverter (Section IV-C), with unit capacitors of 100 fF cap_cmim and no dynamic element
matching.

```
            CHOP                        SEL63..0 HS HI              RST1              RST2
             |                               |                        |                 |
 VINP ---[chopper]--[64 + 1/2 units P]--SUMP-+-[int1: cascoded   ]--INT1P-+-[int2:     ]--INT2P--+
 VINN ---[       ]--[64 + 1/2 units N]--SUMN-+-[ inverters, AZ Cc]--INT1N-+-[ inverters]--INT2N--+
                    (VREFP / VREFN rails)                                  |                      |
                                                                  [adder 2/3 INT1 + 1/3 INT2]----+
                                                                           | ADDP ADDN
             CLK --[clkgen: PH1 PH1E PH2 PH2E STROBE]          [comp: preamp, StrongARM, SR]--- Q
             [bias: beta multiplier, IBIAS, VCM]                           |
                                   [mocza_ctrl (SystemVerilog): SAR, half-LSB step, fine feedback, chop]
```

## Results

Every figure below is from the transistor schematics with estimated wire loads (kit `cparasitic`), in one run of the
CI command on a clean clone with an empty HOME (`.ci/run`, which runs `signoff run -j 10 signoff/mocza.toml`) on
2026-12-20, which ended SIGNOFF OPEN. An earlier CI run of the same circuits gave the same figures and stopped the same
conversions at the same times. No block is drawn yet and the model is not built yet, so no figure comes from an
extraction or the model.

| Row (limit) | Figure | Corners | Status |
|---|---|---|---|
| int1_gain (>= 60 dB) | 67.0 dB worst (ss_cold at 70 C), 67.0 .. 71.9 dB over 9 runs | tt, ss_cold, ff_hot | met |
| int1_gain_mismatch (>= 55 dB, 20 samples) | 65.9 dB worst, 65.9 .. 70.1 dB | ss_cold | met |
| int1_gain_stretch (>= 72 dB) | 67.0 dB worst | all | stretch, missed |
| int1_settle (<= 8 us) | 6.77 us worst (ss_cold), 4.12 .. 6.77 us | all | met |
| int1_stability (>= 60 deg) | 63.1 deg worst, 63.1 .. 63.6 deg | all | met |
| int2_stability (>= 60 deg) | 92.0 deg worst, 92.0 .. 92.6 deg | all | met |
| int2_cmfb (<= 25 mV) | 4.95 mV worst (ff_hot), 0.27 .. 4.95 mV | all | met |
| bias_startup (<= 50 us) | 0.98 us worst (ss_cold, 1 us ramp) | all | met |
| switch_settle (<= 10 ppm) | 0.042 ppm | ss_cold | met |
| offset (+-250 uV, 20 samples) | -225 .. 265 uV at ss_cold (19 of 20; sample 11 stopped), -230 .. 309 uV at ff_hot | ss_cold, ff_hot | not met (pending) |
| conv_error_typical (<= 150 ppm) | 39.7 ppm at -70 %; +5 % and +60 % stopped ("timestep too small") | tt | not met (pending) |
| conv_error (<= 400 ppm) | 39.7 ppm (tt, -70 %), 4.6 ppm (ff_hot, +60 %); 7 of 9 stopped | all | not met (pending) |
| power (<= 12 uW) | 6.12 uW at -70 % (5.33 uW transistors, 0.80 uW logic bound); 9.66 uW at ff_hot +60 % (not a row corner) | tt | not met (pending: 2 of 3 runs stopped) |
| comp_offset, own (3 sigma within +-5 mV) | -4.30 .. 4.15 mV | tt | met |
| clkgen_gap, clkgen_gap_21, own (10 .. 50 ns) | 14.7 ns (ff_hot) .. 35.4 ns (ss_cold) | all | met |
| noise, inl, model_agreement, logic_* | not built yet | | pending |

Transistors, counted in the netlists: 1,181 in the converter (dac 860, int1 96, comp 66, clkgen 68, int2 63, bias 28), against the plan's
2,500. The planted fault (int1's cascode biases left unswapped, `tests/faults/`) makes int1_gain fail: the faults check of
the same run passed.

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind, from a clone:

```
make conv     # one transistor conversion at tt (vin_frac = 0.05), printing the code and its error
make check    # builds everything, runs the tests and the whole sign-off, prints signoff/pending
```

`make conv VIN_FRAC=-0.7` converts another input; `make conv-ends` runs the conversions at +-0.79 V. `.ci/run`
installs the Debian packages the tests use and runs `make check`. The project needs these tools on the path: ngspice 45 (with d_cosim and the Icarus shim), Icarus
Verilog, Yosys with read_slang, Verilator (lint), Python 3 with NumPy, GNU make, and `signoff`, the project's
sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that all
that failed is listed in `signoff/pending`. The kit is IHP SG13G2 under `$PDK_ROOT` (`/opt/pdk`).

Run times on this machine (8 cores): the whole CI took 65 min (03:32 to 04:36, 2026-12-20), over the plan's 60-minute
cap; the nine conversions set it. In that run a conversion took 53 min (ff_hot, +60 %) and 61 min (tt, -70 %) of one
core with ten runs sharing the eight cores, against R7's 15-minute budget; an unloaded conversion was not timed. An
offset run took 5.5 to 7.5 min in that run, and about 3 min alone at tt (`signoff sim signoff/mocza.toml offset`,
2026-12-19). These misses are in `signoff/pending` (conv_runtime, offset_runtime, ci_runtime).

## Known problem: conversions that stop

Seven of the nine conversions of the CI run, and both conversions at +-0.79 V (`make conv-ends`), stopped with
ngspice's "timestep too small", at clock edges or 0.7 us into PH2, after 19 to 113 cycles. The two that finished read
39.7 ppm and 4.6 ppm. The causes found so far, and what was tried, are in `doc/failures.md`; until the conversion
runs through at every corner, conv_error_typical, conv_error and power stay pending.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one leaf block a file (int1, bias, int2, comp, dac, clkgen) and `mocza.spice`, the top level that decks include |
| `benches/` | ngspice decks of the rows, and `conv.py`, the conversion bench |
| `rtl/` | `mocza_ctrl.sv`, the conversion control, and its d_cosim wrapper |
| `model/` | `decimate.py` (sinc^2 and chopped average), `logic_power.py` (the control's power bound) |
| `gmid/` | sg13_lv sweeps into gm/ID tables, and the table points that the devices cite |
| `signoff/` | the configuration, the locked limits and `pending` |
| `tests/` | tests of the project's own measurements, their cases, and the planted faults |
| `doc/` | design review, review table and design failures |

## Departures from the plan

- The control's registers take the falling edge of PH1, half a cycle after the strobe, so the select lines settle in
  the non-overlap gap before PH2 (second review, case 1).
- int1, int2 and the DAC take a VCM port from the bias block: the summing nodes, the common-mode loops and the adder
  need a mid-supply level that no port of the plan carried.
- ngspice 45's Icarus shim reads each port as one 32-bit word, so the control's d_cosim wrapper has one input vector
  and three output vectors of at most 32 bits.
- Ci is 3.2 pF (int1 gain 2) and the adder weighs int1 by 2/3 and int2 by 1/3 (second review, case 2).
