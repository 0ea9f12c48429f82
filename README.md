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

The datasheet, with its main curves and a row-by-row comparison with the published design, is `doc/datasheet.md`.

## Results

The figures below come from one run of the CI command on a clean clone with an empty HOME (`.ci/run`, which runs
`signoff run` on `signoff/int1.toml` and `signoff/mocza.toml`), started 2026-12-20 21:00, called the CI run below.
int1 is simulated from its extracted layout (Magic's capacitance extraction through `signoff`) in every bench, the
other five blocks from their schematics with estimated wire loads (kit `cparasitic`). The model's rows (inl,
inl_stretch, noise) are not from that run: they come from `signoff sim signoff/mocza.toml model_inl --corner tt
--samples 20` and `signoff sim signoff/mocza.toml model_noise --corner tt` on 2026-12-21, with the model's parameters
simulated in each run from the same blocks (int1 extracted). In the CI run `signoff run signoff/int1.toml` ended SIGNOFF PASS and `signoff/mocza.toml`
ended SIGNOFF FAIL: its two new own rows (conv_decisions, conv_q_hold) were not yet in `signoff/pending`, and the
circuit fault was no longer caught (below). Both were mended, and a second run of the same command on a clean clone
was started at 22:06 on the same circuits. It repeated the first run's stops and figures, passed
(exit 0) in 62 min and 347 core-minutes, and ended SIGNOFF PASS for int1.toml and SIGNOFF OPEN for mocza.toml.

| Row (limit) | Figure | Corners | Status |
|---|---|---|---|
| int1 layout (DRC, LVS, int1_gain >= 60 dB), int1.toml | no DRC error, LVS match, 67.96 .. 69.18 dB | tt, ss_cold, ff_hot | met |
| int1_gain (>= 60 dB), extracted | 66.37 dB worst (ss_cold at 70 C), 66.37 .. 70.61 dB over 9 runs | all | met |
| int1_gain_mismatch (>= 55 dB, 20 samples), extracted | 65.79 dB worst | ss_cold | met |
| int1_gain_stretch (>= 72 dB) | 66.37 dB worst | all | stretch, missed |
| int1_settle (<= 8 us), extracted | 7.80 us worst (ss_cold), 5.37 .. 7.80 us | all | met |
| int1_stability (>= 60 deg) | 63.5 deg worst | all | met |
| int2_stability (>= 60 deg) | 92.0 deg worst | all | met |
| int2_cmfb (<= 25 mV) | 4.95 mV worst (ff_hot) | all | met |
| bias_startup (<= 50 us) | 0.98 us worst (ss_cold, 1 us ramp) | all | met |
| switch_settle (<= 10 ppm) | 0.042 ppm | ss_cold | met |
| offset (+-250 uV, 20 samples) | -1206 .. -728 uV at ss_cold, -3500 .. -2754 uV at ff_hot (the extraction's own offset, doc/failures.md) | ss_cold, ff_hot | not met (pending) |
| conv_error_typical (<= 150 ppm) | 1280 ppm at -70 %, 1265 ppm at +5 % (k = 9 and 33); +60 % stopped | tt | not met (pending) |
| conv_error (<= 400 ppm) | 3 of 9 ran through: 1280, 1265 ppm (tt), 2194 ppm (ff_hot, +60 %); 6 stopped | all | not met (pending) |
| power (<= 12 uW) | 4.93 uW at -70 %, 4.99 uW at +5 % (0.80 uW of it the logic's bound) | tt | met where it ran (pending: +60 % stopped) |
| conv_decisions, own (0 strobes over 2 mV decided wrong) | 2 (tt -70 %), 2 (tt +5 %), 1 (ff_hot +60 %) | all | not met (pending) |
| conv_q_hold, own (Q held between strobes) | 7, 5 and 2 of 138 strobes | all | not met (pending) |
| comp_offset, own (3 sigma within +-5 mV) | -4.43 .. 4.35 mV | tt | met |
| clkgen_gap, clkgen_gap_21, own (10 .. 50 ns) | 14.7 ns (ff_hot) .. 35.4 ns (ss_cold) | all | met |
| inl (<= 400 ppm, 20 samples), model | 46.6 ppm worst, 7.7 .. 46.6 ppm | tt | met |
| inl_stretch (<= 100 ppm), model | 46.6 ppm worst | tt | stretch, met |
| noise (<= 3 uVrms), model with noise from .noise | 3.852 uVrms (27 C), 4.130 uVrms (70 C) | tt | not met (pending) |
| model_agreement, logic_* | not built yet | | pending |

Transistors, counted in the netlists: 1,157 in the converter (dac 860, int1 96, clkgen 68, int2 63, comp 42, bias 28),
against the plan's 2,500. In the CI run, int1's tap strips drawn without their Via1 (the layout fault) failed int1's
LVS, but the circuit fault, int1's cascode biases left unswapped in its schematic, no longer failed int1_gain, which now
simulates the extraction. That fault is now aimed at int1's LVS, which it fails (`signoff run signoff/int1.toml`,
2026-12-20 22:05, SIGNOFF PASS with both faults caught).

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind, from a clone:

```
make conv     # one transistor conversion at tt (vin_frac = 0.05), printing the code and its error
make check    # builds everything, runs the tests and the whole sign-off, prints signoff/pending
```

`make conv VIN_FRAC=-0.7` converts another input; `make conv-ends` runs the conversions at +-0.79 V; `make conv-tight`
runs one conversion at the CI deck's step control and at a tighter one (charge tolerance 1e-15, truncation tolerance
1) and compares k, the half bit and every fine bit; `make offset-listing` lists each offset sample's DAC share and
remainder; `make layout` draws int1; `make model` builds the real-number model, and `python3 model/run_model.py --vin-frac 0.05`
converts a chopped pair on it with ideal parameters (`--params` takes the JSON that `model/params.py` writes in a bench
folder); `make logic-bench` runs the control's testbench and reset test in Icarus, and
`make logic-flow` takes the control through the kit's OpenROAD flow in `build/flow`. `.ci/run` installs the Debian
packages the tests use and runs `make check`. The project needs these tools on the path: ngspice 45 (with d_cosim and
the Icarus shim), Icarus Verilog, Yosys with read_slang, Verilator (lint), KLayout's Python module, Magic and Netgen
(through `signoff`), OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3 with NumPy and gdstk, GNU make, and
`signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF
OPEN means that all that failed is listed in `signoff/pending`. The kit is IHP SG13G2 under `$PDK_ROOT` (`/opt/pdk`).

Run times on this machine (8 cores), in the CI run: the whole CI took 64 min, with 359 core-minutes of user and
system time, against 200. A conversion takes about 171,000 Newton iterations at about 12 ms each (ff_hot, +60 %: 44 min
of wall time, 37 min of one core, with ten runs sharing the eight cores), against R7's 10 minutes. An offset run took
89 to 130 s (median 104 s) in the same run, against 1 min. These misses are in `signoff/pending` (conv_runtime, offset_runtime, ci_runtime).

## Known problems

- **Conversions that stop.** Six of the nine conversions of the CI run stopped with ngspice's "timestep too small",
  after 7 to 94 cycles, at or shortly after a clock edge. The causes found, the deck's fix
  and what was tried are in `doc/failures.md`; the rows stay pending.
- **int1's extraction had an offset.** The drawing of the CI run gave the converter about -1.0 mV of offset at ss_cold
  and -3.2 mV at ff_hot in every sample: its extracted netlist coupled the two halves' floating gates unequally
  (doc/failures.md). The halves are now drawn alike (layout of 679ac6b): without mismatch the extraction reads -9.4 uV
  (ss_cold) and 4.6 uV (ff_hot), and every measured sample of the offset row is within 250 uV, but ss_cold sample 12
  stopped on vrefp (`make offset-listing`, 2026-12-21, doc/offset_listing.md). The conversion errors above, from
  the CI run, still carry the old offset.
- **Decisions and Q between strobes.** In the conversions that ran through, 1 or 2 strobes with 4 to 28 mV at the adder
  were taken with the wrong sign, and Q changed at the comparator's reset or as PH2 rose after 2 to 7 of the 138
  strobes. The comparator decides right within a few ns, and the StrongARM then flips, still strobed, in the solver's
  step across the PH1 edge about 25 ns later (doc/failures.md); the fix is not made yet.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one leaf block a file (int1, bias, int2, comp, dac, clkgen) and `mocza.spice`, the top level that decks include |
| `benches/` | ngspice decks of the rows, `conv.py`, the conversion bench, and `logic_bench.py` and `logic_flow.py`, the control's |
| `rtl/` | `mocza_ctrl.sv`, the conversion control, and its d_cosim wrapper |
| `model/` | `mocza_analog.sv` (the real-number model of the analog path) and `mocza_model_top.sv` (the model around the same control, chopped pairs at listed inputs), `params.py` (the model's parameters from block decks at the bench's corner and sample), `run_model.py` (runs and decimates the model, `make model` builds it), `decimate.py` (sinc^2 and chopped average), `logic_power.py` (the control's power bound) |
| `tb/` | the control's self-checking testbench around the analog path, and its reset test |
| `flow/` | the control's OpenROAD flow: `run.sh`, its `config.mk`, SDC and timing and power scripts |
| `gmid/` | sg13_lv sweeps into gm/ID tables, and the table points that the devices cite |
| `signoff/` | the configuration, the locked limits and `pending` |
| `tests/` | tests of the project's own measurements, their cases, and the planted faults |
| `layout/` | `int1.py`, the gdstk script that draws int1 with the kit's PCells (`make layout`) |
| `doc/` | design review, review table, design failures, the offset listing and the layout picture |

## Departures from the plan

- The control's registers take the falling edge of PH1, half a cycle after the strobe, so the select lines settle in
  the non-overlap gap before PH2 (second review, case 1).
- int1, int2 and the DAC take a VCM port from the bias block: the summing nodes, the common-mode loops and the adder
  need a mid-supply level that no port of the plan carried.
- ngspice 45's Icarus shim reads each port as one 32-bit word, so the control's d_cosim wrapper has one input vector
  and three output vectors of at most 32 bits.
- Ci is 3.2 pF (int1 gain 2) and the adder weighs int1 by 2/3 and int2 by 1/3 (second review, case 2).
