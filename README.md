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
             CLK --[clkgen: PH1 PH1E PH2 PH2E STROBE]          [comp: preamp, self-timed StrongARM, SR]--- Q
             [bias: beta multiplier, IBIAS, VCM]                           |
                                   [mocza_ctrl (SystemVerilog): SAR, half-LSB step, fine feedback, chop]
```

The datasheet, with its main curves and a row-by-row comparison with the published design, is `doc/datasheet.md`.

## Results

The figures below come from one run of the CI command on a clean clone with an empty HOME (`.ci/run`, which runs
`signoff run` on `signoff/int1.toml` and `signoff/mocza.toml`), started 2026-12-21 02:32 on commit 14add27, called
the CI run below. int1 is simulated from its extracted layout (Magic's capacitance extraction through `signoff`) in
every bench, the other five blocks from their schematics with estimated wire loads (kit `cparasitic`); rows marked
"model" come from the real-number model with parameters that the same bench simulated. The run ended SIGNOFF PASS for
`int1.toml` and SIGNOFF OPEN for `mocza.toml` (everything that failed is in `signoff/pending`), exit 0, in 68 min and
445 core-minutes. (`signoff` labels the rows of mocza.toml "on the schematic" even where int1 is its extraction;
the run folders' netlists hold the extracted int1.) A second CI run, started 2026-12-21 08:02 on commit d708afe (the
same circuits and benches; comments and documents changed), gave every figure of the first again, the same verdicts
and the same eight conversion stops, exit 0, in 64 min and 411 core-minutes.

| Row (limit) | Figure | Corners | Status |
|---|---|---|---|
| int1 layout (DRC, LVS, int1_gain >= 60 dB), int1.toml | no DRC error, LVS match (109 devices), 68.82 .. 69.59 dB | tt, ss_cold, ff_hot | met |
| int1_gain (>= 60 dB), extracted | 66.71 dB worst (ss_cold at 70 C), 66.71 .. 71.27 dB over 9 runs | all | met |
| int1_gain_mismatch (>= 55 dB, 20 samples), extracted | 66.81 dB worst | ss_cold | met |
| int1_gain_stretch (>= 72 dB) | 66.71 dB worst | all | stretch, missed |
| int1_settle (<= 8 us), extracted | 7.77 us worst (ss_cold), 4.89 .. 7.77 us | all | met |
| int1_stability (>= 60 deg) | 63.8 deg worst | all | met |
| int2_stability (>= 60 deg) | 92.0 deg worst | all | met |
| int2_cmfb (<= 25 mV) | 4.95 mV worst (ff_hot) | all | met |
| bias_startup (<= 50 us) | 0.98 us worst (ss_cold, 1 us ramp) | all | met |
| switch_settle (<= 10 ppm) | 0.042 ppm | ss_cold | met |
| offset (+-250 uV, 20 samples), extracted int1 | 39 of 40 within: -177.2 .. 166.7 uV at ss_cold (19), -201.0 .. 191.4 uV at ff_hot (20); ss_cold sample 6 stopped ("timestep too small" on VREFP at 11.81 us) | ss_cold, ff_hot | not met (pending) |
| noise (<= 3 uVrms), model | 3.89 uVrms at 27 C, 4.17 uVrms at 70 C | tt | not met (pending) |
| inl (<= 400 ppm, 20 samples), model | 46.6 ppm worst (7.9 .. 46.6 ppm) | tt | met |
| inl_stretch (<= 100 ppm), model | 46.6 ppm worst | tt | stretch, met |
| conv_error_typical (<= 150 ppm) | all three tt conversions stopped ("timestep too small" at 0.918, 1.465 and 2.461 ms) | tt | not met (pending) |
| conv_error (<= 400 ppm) | 1 of 9 ran through: ff_hot -70 %, 39.7 ppm (k = 9, half 1); 8 stopped at 0.15 to 2.68 ms | all | not met (pending) |
| power (<= 12 uW) | no tt conversion ran through; ff_hot -70 %: 8.25 uW (7.43 uW analog, 0.83 uW the logic's bound) | tt | not measured (pending) |
| model_agreement (<= 100 ppm), model against transistors | ff_hot -70 %: 38.2 ppm; 8 conversions stopped | all | not met (pending) |
| logic_bench (0 failures) | 0 | RTL | met |
| logic_routed, logic_setup, logic_hold (0 violations, slack >= 0, slow and fast, 5 % derate) | 0; setup 2.386 ns; hold 0.096 ns | flow | met |
| conv_decisions, own (0 strobes over 2 mV decided wrong) | 0 in the completed conversion; 0 in all 752 strobes up to the stops | all | not met (pending: 8 stopped) |
| conv_q_hold, own (Q held between strobes) | 0 in the completed conversion; 3 in the stopped ff_hot ones (Q off the rail as STROBE fell) | all | not met (pending) |
| comp_offset, own (3 sigma within +-5 mV) | -4.29 .. 4.02 mV | tt | met |
| clkgen_gap, clkgen_gap_21, own (10 .. 50 ns) | 14.7 ns (ff_hot) .. 35.4 ns (ss_cold) | all | met |

Four planted faults are caught: int1's cascode biases left unswapped and int1's tap strips drawn without Via1 (both by
int1's LVS), the half unit drawn at a whole unit's size (inl, model: 2,229 and 4,109 ppm in samples 1 and 2 at tt, on
patched copies of the code before and after the model benches' run-time change, 2026-12-21), and int2 let out of
reset one cycle early in the control (logic_bench, 22 failures).

Transistors, counted in the netlists: 1,183 in the converter (dac 860, int1 96, clkgen 68, comp 68, int2 63, bias 28),
against the plan's 2,500. The datasheet (`doc/datasheet.md`) has the main curves; its figures name their runs.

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
`make logic-flow` takes the control through the kit's OpenROAD flow in `build/flow`. `make crossed` runs each block's shortest bench at the
crossed corners (doc/crossed_corners.md); `make icm-range` converts at tt with 0.54 V and 0.66 V of input common mode;
`make datasheet-data` reruns the runs behind the datasheet's plots and `make datasheet-plots` draws them. `.ci/run` installs the Debian
packages the tests use and runs `make check`. The project needs these tools on the path: ngspice 45 (with d_cosim and
the Icarus shim), Icarus Verilog, Yosys with read_slang, Verilator (lint), KLayout's Python module, Magic and Netgen
(through `signoff`), OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3 with NumPy and gdstk, GNU make, and
`signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF
OPEN means that all that failed is listed in `signoff/pending`. The kit is IHP SG13G2 under `$PDK_ROOT` (`/opt/pdk`).

Run times on this machine (8 cores), in the CI run: the whole CI took 68 min of wall time and 445 core-minutes of
user and system time, against 200. The conversion that ran through (ff_hot, -70 %) took 204,709 Newton iterations
(31,577 accepted and 7,914 rejected points), 56 min of wall time and 47 min of one core with ten runs sharing the
eight cores, against R7's 10 minutes; a conversion also spends about 40 s simulating the model's parameters. An
offset run took about 100 s, against 1 min. The model benches took 18.8 core-minutes (model_inl's 20 samples 14.9,
model_noise's two runs 3.9), and the inl fault reruns model_inl. Since then model_inl converts 11 chopped pairs a
sample in place of 17 (the rest are their mirror images) and the noise deck starts from the sample deck's solution:
run side by side with the code before, at tt on this machine with 7 to 9 other runs (2026-12-21), model_inl took 18.4
and 20.6 core-minutes against 20.2 and 21.7 and model_noise 2.7 against 3.4, with every inl and noise figure the same;
about 40 core-minutes with the fault's rerun, against 10 (doc/failures.md). These misses are in `signoff/pending`
(conv_runtime, offset_runtime, ci_runtime, model_runtime).

## Known problems

- **Conversions that stop.** Eight of the nine conversions of the CI run stopped with ngspice's "timestep too small",
  at 0.15 to 2.68 ms, each within a few tens of ns of a clock edge. Stiff source nodes (the bench's input and clock, a
  comparator bench's strobe) and a metastable start were found and fixed, and the stops moved but did not end. Rerun
  by hand (2026-12-21, the CI run's decks, int1 extracted), a stopping deck stopped at the same point with every
  iteration limit and with the kit capacitor's series resistor taken out; every other setting tried of the solver, the
  control's co-simulation and the kit's passive models moved the stops to other decks or times; decks without XSPICE,
  the control's recorded outputs played as PWL sources, stopped too (ngspice naming most often VREFP, the first free
  node of its list); every stop falls within 45 ns after a CLK edge, most as the next phase rises. The likely cause,
  read in ngspice 45 and not shown: its Newton loop keeps the linear solver's pivot order from the first time point
  and reorders only when a factorization reports a singular matrix, so after the matrix changes at a phase edge the
  solves can go inaccurate and Newton fails at every step size; ngspice's sparse solver stopped too (doc/failures.md).
  Every conversion row stays pending.
- **Offset sample stop.** ss_cold sample 6 of the offset row stopped on VREFP as the DAC's rails switched, with the
  references decoupled by 1 nF; the other 39 samples are within +-250 uV. Rerun by hand (2026-12-21, the CI run's
  deck, int1 extracted) with KLU's pivot threshold at 0.1 or with 10 aF on every node it ran through (-16.3 and -17.6
  uV); neither setting was kept, since both move the conversions' stops instead of removing them.
- **Q left its rail as STROBE fell** in three strobes of the ff_hot conversions of the CI run. Read on the waveforms:
  in the 2 ns step that follows the CLK edge ending the strobe, the comparator's `done` latch (two kit NAND gates)
  flipped with nothing driving it, the latch clock rose again and the StrongARM's restart reached the output latch.
  200 fF on done and done_b did not stop the flip (1.32 to 0.29 V in one 1.9 ns step; the CI run's ff_hot +5 % deck
  rerun by hand to 206 us, 2026-12-21, int1 extracted), so the solver's steps across clock edges, not the nodes'
  charge, are the open cause (doc/failures.md).
- **Noise** is 3.9 uVrms at 27 C and 4.2 uVrms at 70 C on the model against 3 uVrms: int1's auto-zero noise sampled
  on Cc sets it (doc/failures.md, real-number model).

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one leaf block a file (int1, bias, int2, comp, dac, clkgen) and `mocza.spice`, the top level that decks include |
| `benches/` | ngspice decks of the rows; `conv.py`, the conversion bench (with the model of the same conversion); `model_inl.py`, `model_noise.py` and `int1_stair.py`, the model's and the datasheet's benches; `logic_bench.py` and `logic_flow.py`, the control's |
| `rtl/` | `mocza_ctrl.sv`, the conversion control, and its d_cosim wrapper |
| `model/` | `mocza_analog.sv` (the real-number model of the analog path) and `mocza_model_top.sv` (the model around the same control, chopped pairs at listed inputs), `params.py` (the model's parameters from block decks at the bench's corner and sample), `run_model.py` (runs and decimates the model, `make model` builds it), `decimate.py` (sinc^2 and chopped average), `logic_power.py` (the control's power bound) |
| `tb/` | the control's self-checking testbench around the analog path, and its reset test |
| `flow/` | the control's OpenROAD flow: `run.sh`, its `config.mk`, SDC and timing and power scripts |
| `gmid/` | sg13_lv sweeps into gm/ID tables, and the table points that the devices cite |
| `signoff/` | the configurations (`mocza.toml`, `int1.toml`), the locked limits, `pending`, and `crossed/`, the crossed corners for `make crossed` |
| `tests/` | tests of the project's own measurements, their cases, and the planted faults |
| `layout/` | `int1.py`, the gdstk script that draws int1 with the kit's PCells (`make layout`) |
| `doc/` | the datasheet and its plots (`plots/` draws them), design review, review table, design failures, the offset listing, the crossed corners' record and the layout picture |

## Departures from the plan

- The control's registers take the falling edge of PH1, half a cycle after the strobe, so the select lines settle in
  the non-overlap gap before PH2 (second review, case 1).
- int1, int2 and the DAC take a VCM port from the bias block: the summing nodes, the common-mode loops and the adder
  need a mid-supply level that no port of the plan carried.
- ngspice 45's Icarus shim reads each port as one 32-bit word, so the control's d_cosim wrapper has one input vector
  and three output vectors of at most 32 bits.
- Ci is 3.2 pF (int1 gain 2) and the adder weighs int1 by 2/3 and int2 by 1/3 (second review, case 2).
