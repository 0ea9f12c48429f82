# Mocza datasheet

Mocza is a 1.2 V incremental zoom ADC for IHP SG13G2, built for the sensor hub of a wearable patch. It converts a
+-0.8 V differential input (references 0.2 V and 1.0 V) into a 20-bit code in 40 ms from a 51.2 kHz clock. A 6-bit
coarse SAR, run through the first integrator, finds the coarse code k, a half-LSB step picks a fine range two coarse
LSBs wide, and a 1-bit second-order incremental delta-sigma modulator resolves the input inside it. A sinc^2 filter
(D = 1024, N = 2048 fine cycles, first notch at 50 Hz) decimates the bitstream off chip, and a chopped pair of
conversions with the input swapped removes the offset. The analog path is six leaf blocks of sg13_lv devices and
cap_cmim capacitors (1,055 transistors); the control is synthesisable SystemVerilog.

## Results against the specification

Every figure names its source: **extracted** (int1 from its drawn layout through Magic's capacitance extraction, the
other blocks from their schematics with estimated wire loads), **schematic**, or **model** (the real-number model, its
parameters simulated from the same blocks in the same run). The runs are listed under the table; a refreshed run
changes its line there and the figures that cite it.

| Row | Limit | Figure | Corners | Source | Run | Status |
|---|---|---|---|---|---|---|
| int1 layout: DRC, LVS, int1_gain (int1.toml) | 0 errors, match, >= 60 dB | 0 errors, match (109 devices), 68.82 .. 69.59 dB | tt, ss_cold, ff_hot | extracted | CI | met |
| int1_gain | >= 60 dB, 0/27/70 C | 66.71 dB worst (ss_cold, 70 C); 66.71 .. 71.27 dB | all | extracted | CI | met |
| int1_gain_mismatch | >= 55 dB, 20 samples | 66.81 dB worst | ss_cold | extracted | CI | met |
| int1_settle | <= 8 us | 7.77 us worst (ss_cold); 4.89 .. 7.77 us | all | extracted | CI | met |
| conv_error_typical | <= 150 ppm | 9.16 ppm (-70 %), 6.10 ppm (+5 %), 35.10 ppm (+60 %) | tt | extracted | CI2 | met |
| conv_error | <= 400 ppm | 35.10 ppm worst (tt, +60 %); ss_cold 1.53, 6.10, 19.84 ppm; ff_hot 32.04, 1.53, 27.47 ppm (-70, +5, +60 %) | all | extracted | CI2 | met |
| offset (unchopped, untrimmed) | +-250 uV, 20 samples | all 40 within: -158.6 .. 240.7 uV (ss_cold), -226.4 .. 245.2 uV (ff_hot) | ss_cold, ff_hot | extracted | CI2 | met |
| noise | <= 3 uVrms, 27 and 70 C | 3.893 uVrms (27 C), 4.172 uVrms (70 C) | tt | model, .noise estimate | CI | not met |
| inl | <= 400 ppm, 20 samples | 53.1 ppm worst; 8.6 .. 53.1 ppm | tt | model | CI2 | met |
| power | <= 12 uW | 4.96, 5.02, 4.98 uW (-70, +5, +60 %) with the control's 0.80 uW bound; ss_cold 3.42 .. 3.48 uW, ff_hot 8.03 .. 8.15 uW | tt | extracted | CI2 | met |
| switch_settle | <= 10 ppm | 0.043 ppm | ss_cold | schematic | CI2 | met |
| int1_stability | >= 60 deg | 63.8 deg worst | all | extracted | CI | met |
| int2_stability | >= 60 deg | 92.0 deg worst | all | schematic | CI | met |
| int2_cmfb | <= 25 mV | 4.95 mV worst (ff_hot) | all | schematic | CI | met |
| bias_startup | <= 50 us, 1 us and 1 ms ramps | 0.98 us worst (ss_cold, 1 us ramp) | all | schematic | CI | met |
| model_agreement | <= 100 ppm | 30.52 ppm worst (tt +60 %, ff_hot -70 %); 0 .. 30.52 ppm over the nine conversions | all | model and extracted | CI2 | met |
| logic_bench | 0 failures | 0 | no corner | RTL around the model | CI | met |
| logic_routed, logic_setup, logic_hold | 0 violations, slack >= 0 ns | 0 violations; setup 2.386 ns, hold 0.096 ns | slow and fast Liberty | OpenROAD flow | CI | met |
| int1_gain_stretch | >= 72 dB | 66.71 dB worst | all | extracted | CI | stretch, missed |
| inl_stretch | <= 100 ppm | 53.1 ppm worst | tt | model | CI2 | stretch, met |

The project's own rows, from the same runs:

| Row | Limit | Figure | Corners | Source | Run | Status |
|---|---|---|---|---|---|---|
| conv_decisions | 0 strobes over 2 mV decided wrong | 0 in all nine conversions (121 to 131 of 138 strobes judged in each) | all | extracted | CI2 | met |
| conv_q_hold | Q held between strobes | 0 in all nine conversions | all | extracted | CI2 | met |
| comp_offset | 3 sigma within +-5 mV | -4.29 .. 4.02 mV | tt | schematic | CI | met |
| clkgen_gap, clkgen_gap_21 | 10 .. 50 ns | 14.7 ns (ff_hot) .. 35.4 ns (ss_cold) | all | schematic | CI | met |

Runs:

| Run | Command | Corner | Date |
|---|---|---|---|
| CI2 | `.ci/run` on a clean clone with an empty HOME, commit 7c0b0b0: the conversions as chains of runs with restarts, the offset deck with a 10 fs first step, the DAC without its N-half inverters | all | 2026-12-21, started 22:45 UTC |
| CI | `.ci/run` on a clean clone with an empty HOME (`signoff run` on `signoff/int1.toml` and `signoff/mocza.toml`), commit 14add27 | all | 2026-12-21, started 02:32 |
| CI0 | the same command on the design before the self-timed comparator and before int1's halves were drawn alike | all | 2026-12-20, started 21:00 |
| M1 | `signoff sim signoff/mocza.toml model_inl --corner tt --samples 20 -j 1` | tt | 2026-12-21 |
| M2 | `signoff sim signoff/mocza.toml model_noise --corner tt -j 1` | tt, 27 and 70 C | 2026-12-21 |
| L1 | `signoff sim signoff/mocza.toml logic_bench -j 1` | none | 2026-12-21 |
| S1 | `signoff sim signoff/mocza.toml int1_stair --corner ss_cold` and `--corner tt` | ss_cold, tt | 2026-12-21 |
| B1 | `signoff sim signoff/mocza.toml BENCH --corner tt` for clkgen_gaps, comp_decide (`--samples 0`), int2_loop, bias_startup (`--at ramp=1u`) | tt | 2026-12-21 |

Every conversion of CI2 finished: ngspice 45 still stopped with "timestep too small" 13 times in the nine
conversions, and each stop was passed by a restart from a checkpoint (README, Results). No strobe was decided wrong,
and Q held between strobes in all of them. Noise misses on int1: its auto-zero level on Cc, times the integration's noise gain and taken
once for the auto-zero and once for the integration, is 140 uVrms of the 158 uVrms per integration at 27 C, where
the plan gave int1 80 uVrms.

## Main curves

### int1's gain against its output at 1.08 V

![int1 gain against output level](int1_gain.png)

The cascoded inverter keeps 68 dB or more within +-400 mV of differential output at ss_cold (1.08 V, 0 C), and
reaches -1064 .. +1080 mV before it clips. In the fine conversion int1 swings only +-78 mV: each integration moves
it by Cs/Ci = 1.95 times the input less the fed-back level, which zooming keeps within a coarse LSB or so. That is
the margin that lets four stacked devices work from 1.08 V. The curve comes from int1_stair (run S1), a 13-step
stair of int1 with its bias and a cap_cmim stand-in for the DAC, with int1 extracted: each point is the output
change over the summing nodes' change between two integrations, at the mean of the two levels. The swing band comes
from the model's fine bits (`doc/plots/collect.py model`, N = 2048, tt parameters from run M2). The stair takes
0.2 V steps, so its mid-range gain is not the int1_gain row's figure, which steps from -150 mV to +150 mV. A step
moves the summing nodes by only about 60 uV, so the mid-range points are good to about 0.5 dB: the same ss_cold deck
run by hand with reltol 1e-5 and a 100 ns step limit (in place of 1e-4 and 500 ns) read 70.05 .. 70.52 dB where
the run read 70.37 .. 70.61 dB, and every point beyond +-250 mV within 0.25 dB; the 68 dB within +-400 mV and the
reach held.

### Conversion error

![conversion error against input](conv_error.png)

The model with run M2's tt parameters and its noise off, as in a transistor transient, converts 79 inputs: at
N = 128 unchopped (as conv runs the transistors) the error is quantisation, 4.6 ppm at most, and at N = 2048 with
the chopped pair it is 0.012 ppm at most. The transistor points are the nine conversions of run CI2
(`doc/plots/data/conv_ci.txt`), 1.53 to 35.10 ppm, N = 128 unchopped as conv runs them; the model of each
conversion, with parameters simulated at its own corner, read 0 to 30.52 ppm from it. One decision more or less in
128 fine cycles moves an estimate by up to about 25 ppm (design review R17), which is the size of those gaps.

### INL over mismatch samples

![INL over 20 samples](inl.png)

Run M1: 20 samples at tt, each with its own unit capacitors and comparator offset drawn by the kit's mismatch
models, 17 inputs including both ends and +-0.795 V, 2048 fine cycles and the chopped pair. INL is the distance from
each sample's best straight line. The worst sample reads 46.6 ppm, under the stretch limit of 100 ppm. Run CI2,
on the DAC without its N-half inverters, whose samples draw other mismatch, read 8.6 .. 53.1 ppm; the plot is M1's.

### Noise budget

![noise budget at tt](noise.png)

Run M2. `.noise` of the blocks held in PH1 (10 kHz to 10 GHz, int1 extracted) gives the noise that each integration
freezes, referred to the differential input: charge sampled on the summing nodes, the units' kT/C left by the rail
switches, and int1's auto-zero level on Cc times the integration's noise gain, taken twice. sinc^2 with D = 1024
scales it by sqrt(2/(3D)). The 128 seeded model conversions agree with that estimate within 5 %. ngspice's devices
are silent in transient, so every noise figure here is an estimate from `.noise`.

### Power by block

![power at tt by block](power.png)

Each block's figure comes from its own bench at tt (runs S1 and B1): int1 with the bias from int1_stair's supply
current less the bias's IB_INT2 and IB_COMP outputs (bias_startup, 99.9 nA each), int2 from int2_loop, the
comparator from comp_decide, clkgen from clkgen_gaps. The total is conv's power_uw at +5 % in run CI2 (5.02 uW),
which adds the control's bound (0.80 uW) from a Yosys synthesis against the typical Liberty; what the block benches
leave of the total (DAC switches and their drivers, reference charge, and the difference between the benches' loads
and the converter's) is 0.21 uW.

### Layout of int1

![int1 layout](int1_layout.png)

`make layout` (gdstk with the kit's PCells, `layout/int1.py`): 294.0 um x 534.7 um, 0.157 mm^2, with 68 transistors,
13 capacitors and 12 kit cells. DRC clean and LVS matched in run CI. The picture was committed with the last
change of `layout/int1.py` (7e1c8f8).

## Against the published design

Mocza carries "A 6.3 uW 20 bit Incremental Zoom-ADC with 6 ppm INL and 1 uV Offset" (IEEE JSSC, 2013) to SG13G2.
The published figures below are those of its Section V, Table I, and its Sections III and IV.

| Item | Published | Mocza | What changed and why |
|---|---|---|---|
| Process | 0.16 um CMOS | IHP SG13G2, sg13_lv devices and cap_cmim | the specification's process |
| Supply | 1.8 V | 1.2 V (1.08 .. 1.32 V) | the specification's supply; every block is sized to work at 1.08 V, slow, 0 C |
| Architecture | 6-bit SAR + 1-bit 2nd-order incremental delta-sigma, fine range 2 LSB, half-LSB step | the same | the zoom keeps the integrators' swing small, which the low supply needs |
| Conversion | 40 ms, sinc^2 | 40.2 ms: 8 coarse cycles and N = 2048 fine cycles at 51.2 kHz, sinc^2 D = 1024 | the same filter; the first notch sits at 50 Hz |
| Capacitors | metal fringe capacitors; 10.2 pF sampling, 8.3 pF integrating in the first stage | 64 units of 100 fF cap_cmim and a 50 fF half unit per half (6.45 pF), Ci 3.2 pF | the kit's MIM has characterised matching, sigma(C)/C = 1 %/sqrt(area in um^2), 0.125 % for a unit; Cs is sized by kT/C for 3 uVrms rather than 0.65 uVrms |
| Dynamic element matching | on (about 180 ppm INL measured without it) | none in this version | INL rests on the matching of the 100 fF MIM units: 46.6 ppm worst over 20 samples (model); the unchopped offset carries the DAC's mismatch too (`doc/offset_listing.md`) |
| First integrator | cascoded inverter, floating current source, auto-zero on Cc = 3 Cs, 2 uA | the same topology, Cc 2 pF on each gate (0.31 Cs), 2.26 uA with the bias (int1_stair less the bias's other outputs) | four stacked devices fit at 1.08 V because int1 swings +-78 mV in the fine cycles (plot above); int1's sampled noise on the smaller Cc sets the noise row |
| int1 DC gain | over 80 dB across PVT | 66.4 dB worst (int1_gain), about 70 dB mid-range at ss_cold (int1_stair) | less headroom for each of the four stacked devices; 60 dB costs about 1 dB of SQNR (Section III-D) |
| Second integrator | inverter, passive SC CMFB, 0.2 pF / 0.4 pF, 0.3 uA | the same, Cs2 = Ci2 = 0.4 pF (four 100 fF units each), 0.32 uA | Mocza's loop coefficients: int2's gain is 1, int1's is 2 (Ci = 3.2 pF), and the adder weighs int1 by 2/3 and int2 by 1/3 (second review, case 2) |
| Comparator | two-stage preamplifier and dynamic latch | two-stage preamplifier, StrongARM latch with a self-timed reset, NOR latch holding Q | Q is held for the whole cycle, because the control takes it one gap after the strobe |
| INL | 6 ppm (DEM) | 46.6 ppm worst (model, 20 samples) | no DEM |
| Offset | 1 uV, chopped | unchopped -226.4 .. 245.2 uV over 40 mismatch samples (extracted, CI2); chopped not yet measured on transistors | no trim and no DEM: the DAC's unit mismatch (sigma 83.4 uV) and int1's share (41.2 uV at ss_cold, 71.3 uV at ff_hot), as the offset bench splits them in CI2; the chopped pair is there to remove it, which no transistor run shows yet |
| Noise | 0.65 uVrms | 3.85 uVrms (model, .noise estimate) | smaller Cs and Cc; the specification asks for 3 uVrms |
| Power | 6.3 uW (3.5 uA at 1.8 V) | 5.02 uW at tt (+5 %, CI2) with the control's bound | the lower supply |
| SNR, FoM | 119.8 dB, 182.7 dB | 103.3 dB and 167.3 dB, computed from the noise at 27 C (M2) and the power (CI2) for a 0.8 V peak sine, Tconv = 40 ms | FoM = SNR + 10 log10(1 / (P 2 Tconv)), as in the paper; not a measured spectrum |
| Area | 0.375 mm^2 | int1 with its capacitors 0.157 mm^2; the rest not drawn | |

## Input common-mode range

The CI benches and conversions drive the input at a common mode of 0.6 V, the references' mid-point. int1's
common-mode loop (four 1.6 pF capacitors) was sized to hold its output common mode within +-50 mV over 2048 cycles
for an input common mode of 0.6 V +- 25 mV. In the nine conversions of CI2 int1's output common mode peaked 27.7 to
90.9 mV from VCM in the 128 fine cycles (27.7 to 90.9 mV again when read over the fine cycles alone, in the CI
run of 2026-12-22 19:20 UTC), over 50 mV in four of them (the three at ss_cold and ff_hot -70 %;
`doc/review.md`, R3). `make icm-range`, one conversion at tt and +5 % with the input common mode at 0.54 V and at 0.66 V (2026-12-21
22:08 UTC, the circuits of CI2), met every conversion row at both (21.36 and 13.73 ppm, k = 33 as at 0.6 V, every
strobe over 2 mV decided right), but int1's output common mode peaked 137.5 and 117.9 mV from VCM (read to the end
of the run; over the fine cycles alone, in the same conversions with the restarts' control lines held, 138.3 and
118.0 mV, 2026-12-22 17:15 UTC). The 2048-cycle
record of int1 and the DAC at ss_cold and ff_hot (about 10 hours of one core) has not been run. Until it is, the
input common mode is specified at 0.6 V only.

## Pins

Top level, `spice/mocza.spice` (subcircuit `mocza`):

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 .. 1.32 V |
| VINP, VINN | analog in | differential input, +-0.8 V, common mode 0.6 V; benches drive each through 1 kohm |
| VREFP, VREFN | analog in | references, 1.0 V and 0.2 V, each through 100 ohm in the benches |
| CLK | digital in | 51.2 kHz, high half: PH1 (sample, auto-zero), low half: PH2 (integrate) |
| SEL63 .. SEL0 | digital in | unit i of the P half at VREFP in PH2 when SELi = 1, else VREFN; the N half takes ~SEL |
| HS, HI | digital in | half unit's level in PH1 (HS) and in PH2 (HI); HI alone adds half a unit, HS alone takes it |
| CHOP | digital in | swaps VINP and VINN at the DAC's input for the second conversion of a pair |
| RST1, RST2 | digital in | clear int1 in the next PH1; hold int2 in reset |
| PH1 | digital out | sampling phase, for the control's registers |
| Q | digital out | comparator decision, held from the strobe to the next strobe |

Control, `rtl/mocza_ctrl.sv` (module `mocza_ctrl`, parameter NFINE = 2048):

| Port | Direction | Function |
|---|---|---|
| ph1 | in | PH1 from the converter; state moves as it falls, Q is taken as it rises |
| rst_n | in | asynchronous reset, active low |
| chop_en | in | chopped pairs: CHOP toggles after every conversion |
| q | in | Q from the converter |
| sel[63:0], hs, hi, rst1, rst2, chop | out | to the converter's pins of the same names |
| k[5:0], half | out | coarse code and half-LSB decision of the conversion |
| fbit, fvalid | out | fine feedback bit of this integration, and whether it is a fine cycle |
| done | out | this integration is the last of the conversion |

## Timing

| Quantity | ss_cold | tt | ff_hot | Source |
|---|---|---|---|---|
| Clock period | 19.53 us | 19.53 us | 19.53 us | 51.2 kHz |
| Non-overlap gaps, either edge | 35.4 ns (longest) | 23.66 and 23.65 ns | 14.7 ns (shortest) | clkgen_gaps (CI's range over both gaps; tt from B1) |
| PH1E and PH2E fall before PH1 and PH2 | | 3.41 ns and 3.37 ns | | clkgen_gaps (B1) |
| STROBE rises before PH2E falls | | 3.31 ns | | clkgen_gaps (B1) |
| Comparator decision at 1 mV | | 3.1 ns | | comp_decide (B1) |
| int1 settling to 0.1 % | 7.80 us | 6.14 us | 5.37 us | int1_settle, extracted (`signoff sim`, 2026-12-20, doc/failures.md; CI's range 5.37 .. 7.80 us) |

The sequence of one conversion, in clock cycles:

| Cycle | Integration | int1 | int2 |
|---|---|---|---|
| 0 | reset, mid-scale | cleared | reset |
| 1 .. 6 | SAR trial of bits 5 .. 0 | cleared in each PH1 | reset |
| 7 | half-LSB step at k + 0.5 | cleared | reset |
| 8 .. 7 + N | fine cycles 1 .. N: the range k-1 .. k+1 or k .. k+2 (at the ends -0.5 .. 1.5 and 62.5 .. 64.5), the level set by the last decision | integrates | integrates from fine cycle 1 |

STROBE rises with CLK, as PH2 ends, on int1 and int2 held by the adder. The control takes Q into a register as PH1
rises, one gap after the strobe, and moves its state as PH1 falls, so SEL, HS and HI settle in the non-overlap gap
before PH2 closes the reference switches; the bit decided after integration n steers integration n+1. A conversion
takes 8 + N cycles: 40.16 ms for N = 2048, and 80.3 ms for a chopped pair. The output code is
round((Vest / 1.6 V + 0.5) 2^20), with Vest the sinc^2 estimate of `model/decimate.py`.

## Reproducing the plots

`make datasheet-data` reruns the runs behind the plots (S1, M1, M2, B1 and the model's sweep, about 25 minutes of
one core) and writes `doc/plots/data/`; `make datasheet-plots` draws the PNGs from those files. Each data file and
each plot's footnote names its run. `doc/plots/data/conv_ci.txt` holds run CI0's transistor conversions, typed
from its report.
