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
`signoff run` on `signoff/int1.toml` and `signoff/mocza.toml`), started 2026-12-21 22:45 UTC on commit 7c0b0b0, called the CI run
below; the CI run of 2026-12-22 19:20 UTC on commit 74c7a14 (whose conversion deck is the same) gave every figure
of the table again to the digit, on a faster machine. int1 is simulated from its extracted layout (Magic's capacitance extraction through `signoff`) in every bench,
the other five blocks from their schematics with estimated wire loads (kit `cparasitic`); rows marked "model" come
from the real-number model with parameters that the same bench simulated. Each transistor conversion is a chain of
ngspice runs with restarts from checkpoints (Departures below). The run ended SIGNOFF PASS for `int1.toml` and
SIGNOFF OPEN for `mocza.toml` (everything that failed is in `signoff/pending`), exit 0, in 68 min and 522
core-minutes. (`signoff` labels the rows of mocza.toml "on the schematic" even where int1 is its extraction; the
run folders' netlists hold the extracted int1.) The conversion and offset figures are also those of the same benches
run before it on the same circuits (`signoff sim signoff/mocza.toml conv -j 9` and `offset --corner ss_cold,ff_hot
--samples 20 -j 2`, 2026-12-21 from 21:16 UTC), which the CI run gave again to the digit.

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
| switch_settle (<= 10 ppm) | 0.043 ppm | ss_cold | met |
| offset (+-250 uV, 20 samples), extracted int1 | all 40 within: -158.6 .. 240.7 uV at ss_cold, -226.4 .. 245.2 uV at ff_hot | ss_cold, ff_hot | met |
| noise (<= 3 uVrms), model | 3.89 uVrms at 27 C, 4.17 uVrms at 70 C | tt | not met (pending) |
| inl (<= 400 ppm, 20 samples), model | 53.1 ppm worst (8.6 .. 53.1 ppm) | tt | met |
| inl_stretch (<= 100 ppm), model | 53.1 ppm worst | tt | stretch, met |
| conv_error_typical (<= 150 ppm) | 9.16 (-70 %), 6.10 (+5 %), 35.10 ppm (+60 %) | tt | met |
| conv_error (<= 400 ppm) | 35.10 ppm worst (tt +60 %); ss_cold 1.53, 6.10, 19.84 ppm; ff_hot 32.04, 1.53, 27.47 ppm | all | met |
| power (<= 12 uW) | 4.96 .. 5.02 uW (4.17 .. 4.22 uW analog, 0.80 uW the logic's bound); ss_cold 3.42 .. 3.48, ff_hot 8.03 .. 8.15 uW | tt | met |
| model_agreement (<= 100 ppm), model against transistors | 30.52 ppm worst (tt +60 %, ff_hot -70 %); 0 .. 30.52 ppm | all | met |
| logic_bench (0 failures) | 0 | RTL | met |
| logic_routed, logic_setup, logic_hold (0 violations, slack >= 0, slow and fast, 5 % derate) | 0; setup 2.386 ns; hold 0.096 ns | flow | met |
| conv_decisions, own (0 strobes over 2 mV decided wrong) | 0 in all nine conversions (121 to 131 judged strobes of 138 each) | all | met |
| conv_q_hold, own (Q held between strobes) | 0 in all nine conversions | all | met |
| comp_offset, own (3 sigma within +-5 mV) | -4.29 .. 4.02 mV | tt | met |
| clkgen_gap, clkgen_gap_21, own (10 .. 50 ns) | 14.7 ns (ff_hot) .. 35.4 ns (ss_cold) | all | met |

Every conversion finished. Their chains, as conv prints them (`runs`, `restarts`, `stop_N_us`):

| Corner | -70 % | +5 % | +60 % |
|---|---|---|---|
| tt | k = 9, no stop | k = 33, stops at 566.4, 752.0, 1230.5 (twice) and 1406.3 us, 5 restarts | k = 51, stop at 2441.4 us, 1 restart |
| ss_cold | k = 9, stop at 566.4 us, 1 restart | k = 33, stop at 1621.1 us, 1 restart | k = 51, stops at 273.5, 390.7, 1621.1, 2080.1 and 2509.8 (twice) us, 6 restarts |
| ff_hot | k = 9, no stop | k = 33, no stop | k = 51, stop at 1230.5 us, 1 restart |

Records outside CI, on commit bb77819 with int1 extracted (2026-12-21 from 22:08 UTC; each stands in
`signoff/pending` as it read): `make conv-ends` converted -0.79 V and +0.79 V at tt without a stop, 112.92 and 135.80
ppm, but the model read 106.81 and 129.70 ppm from them (over model_agreement's 100) and Q was not held after one
strobe at -0.79 V (conv_ends); `make icm-range` converted at 0.54 V and 0.66 V of input common mode with every
conversion row met (21.36 and 13.73 ppm), while int1's output common mode peaked 137.5 and 117.9 mV from VCM
(icm_range); `make conv-restarts` made every decision and the estimate of the CI chain with a restart at every
checkpoint, but its adder inputs drifted up to 598.5 uV from the chain's, against 50, and the same conversion unbroken
with its breakpoints 3 us later drifted up to 468.0 uV from it (2026-12-22 17:05 UTC, both on commit 4dab7be), so any change of the steps misses the
50 uV (conv_restarts); the solver can flip the comparator's output latch, or leave it at its middle, in runs whose
steps differ from CI's (q_latch_solver, doc/failures.md); the tight
conversion of `make conv-tight` took 2,940 s for its first 16 of 138 cycles and was stopped (conv_tight).

Four planted faults are caught: int1's cascode biases left unswapped and int1's tap strips drawn without Via1 (both by
int1's LVS), the half unit drawn at a whole unit's size (inl, model: 2,213 to 4,104 ppm over the 20 samples at tt in the CI run), and int2 let out of
reset one cycle early in the control (logic_bench, 22 failures).

Transistors, counted in the netlists: 1,055 in the converter (dac 732, int1 96, clkgen 68, comp 68, int2 63, bias 28),
against the plan's 2,500. The datasheet (`doc/datasheet.md`) has the main curves; its figures name their runs.

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind, from a clone:

```
make conv     # one transistor conversion at tt (vin_frac = 0.05), printing the code and its error
make check    # builds everything, runs the tests and the whole sign-off, prints signoff/pending
```

`make conv VIN_FRAC=-0.7` converts another input; `make conv-ends` runs the conversions at +-0.79 V; `make conv-tight`
runs one conversion at the CI deck's step control and at a tighter one (charge tolerance 1e-15, truncation tolerance
1), and `make conv-restarts` one ff_hot conversion as CI runs it and with a restart at every checkpoint; both
judge the pair by `benches/same_record.py` (the same k and half bit, adder inputs within 50 uV at every strobe up to
the first decision that differs, estimates within 25 ppm); `make offset-listing` lists each offset sample's DAC share and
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

Run times (8 cores). The latest CI run (2026-12-22 19:20 UTC, commit 74c7a14, on a clean clone with an empty HOME)
took 37 min (37:23) of wall time and 289 core-minutes of user and system time (17,242.6 s and 82.9 s), its nine
conversions 21.6 to 26.0 min of one core each with their restarts (ss_cold +60 % and tt +5 % over 25, with 6 and 5
restarts), on a machine faster than the one below, where the same benches took nearly twice as long. The CI run of
2026-12-21 22:45 took 68 min (1:07:44) of wall time and 522 core-minutes of user and
system time, against 100 minutes on eight cores and the 200 core-minutes that a 2-core machine gives CI; on 2 cores
it would need about 4.4 hours. The conversions set it: in the CI run each took 37.7 to 46.3 min of one core with its restarts (conv's
`cpu_minutes`) and 47 to 59 min of wall time. In conv9 (`signoff sim signoff/mocza.toml conv -j 9`, 2026-12-21
21:16 to 22:07 UTC, commit bb77819, int1 extracted, nine runs on eight cores), the same conversions with the same
records, they took 35.6 to 42.2 min of one core (44 to 51 min of wall time), against the review's 25 (aim 15) and
R7's 10; the fastest, ff_hot -70 % without a stop, took 186,607 Newton iterations (22,642 accepted and
8,044 rejected points), and ss_cold +60 % with six restarts 311,279. To fit a 2-core machine a conversion would need
under about 11 min of one core, a quarter to a third of these. A conversion also spends about 40 s simulating the
model's parameters. An ff_hot offset sample took 52 to 68 s of wall time with eight runs on eight cores
(2026-12-21 22:08 to 22:24 UTC), against the plan's 1 min and the review's 45 s. The model benches took 18.8
core-minutes in the CI run of 2026-12-21 02:32 (model_inl's 20 samples 14.9, model_noise's two runs 3.9), and the
inl fault reruns model_inl; since then model_inl converts 11 chopped pairs a sample in place of 17 (the rest are
their mirror images) and the noise deck starts from the sample deck's solution: run side by side with the code
before, at tt on this machine with 7 to 9 other runs (2026-12-21), model_inl took 18.4 and 20.6 core-minutes
against 20.2 and 21.7 and model_noise 2.7 against 3.4, with every inl and noise figure the same; about 40
core-minutes with the fault's rerun, against 10 (doc/failures.md). These misses are in `signoff/pending`
(conv_runtime, offset_runtime, ci_runtime, model_runtime).

## Known problems

- **A conversion takes about 40 minutes of one core**, and a stop costs about 5 more: ngspice 45 still stops with
  "timestep too small" in some cycles (13 stops in the nine conversions of conv9), and each stop is passed by a
  restart from a checkpoint, which conv prints (`restarts`, `stop_N_us`). A conversion fails with its stop times and
  no figure only after three attempts at one stop or thirty restarts; none has (doc/failures.md, stops answered by
  restarts).
- **Noise** is 3.9 uVrms at 27 C and 4.2 uVrms at 70 C on the model against 3 uVrms: int1's auto-zero noise sampled
  on Cc sets it (doc/failures.md, real-number model).
- Everything else not yet met or not yet run is in `signoff/pending`.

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
- A transistor conversion is a chain of ngspice runs (`benches/conv.py`, design review R11, R14, R16 to R18): each run
  covers at most 16 cycles, every node is saved, and a checkpoint 2 us into each PH1 is written from the saved values
  when the run ends or stops. A run that stops ("timestep too small") is started again from the newest checkpoint
  before the stop, one further back when the stop comes again, at most three attempts a stop and thirty a conversion.
  The restarted run holds every node that no source drives at its checkpoint voltage for its operating point, its
  clock and timed sources shifted by the checkpoint's time; the control's co-simulation wrapper
  (`rtl/mocza_ctrl_cosim.sv`, simulation code) holds its outputs at the checkpoint's values, replays the recorded
  inputs one a picosecond and takes its live pins once they have settled, and the bench checks its outputs and record
  against the checkpoint's after every restart. The clock is a PWL source whose every edge corner is a breakpoint.
- The DAC's N-half units take the control's select lines directly and only the P half has an inverter a bit: a
  second inverter a bit took 12 % of a conversion's device evaluation and moved the adder inputs at the strobes by
  under 5 uV (64 inverters, 128 transistors fewer; review W9).
