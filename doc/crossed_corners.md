# Crossed corners

Each block's shortest bench, run once outside CI at the crossings that the specification's ranges allow, with
`make crossed CROSSED_JOBS=1` on 2026-12-21 from 16:17 to 17:30 UTC, on commit b07c1fd (one job, beside offset runs; the job count
changes no figure). The corners are in
`signoff/crossed/mocza_crossed.toml`, which includes `signoff/mocza.toml` and adds four corners; the locked corners
stay as they are. Each corner ran int1_gain (at 0, 27 and 70 C), bias_startup (1 us and 1 ms ramps), int2_loop,
comp_decide (2 mismatch samples), switch_settle and clkgen_gaps, and int1_gain once more in 2 mismatch samples.
int1 is its extraction of the drawing of b07c1fd (build/layout/int1.gds, built by `make all` before the run and not
redrawn during it; signoff labels these rows "on the schematic", the run folders' netlists hold the extraction); the
other blocks are their schematics. The runs are in build/signoff/crossed/CORNER (logs in CORNER.log). Since then
the DAC's N-half units take the select lines without a second inverter (commit 8e3906b), so switch_settle was run
again at the four crossings on commit bb77819 (`signoff sim signoff/crossed/mocza_crossed.toml switch_settle --corner
ss_cold_hv,ff_hot_lv,ss_cold_bcs,ff_hot_wcs`, 2026-12-21 21:20 to 21:45 UTC): its row below is that run's, the same as the earlier
DAC's at the table's precision but for ss_cold_bcs (0.044 ppm then).

| Corner | Process, supply, temperature, passives |
|---|---|
| ss_cold_hv | slow, 1.32 V, 0 C, passives wcs |
| ff_hot_lv | fast, 1.08 V, 70 C, passives bcs |
| ss_cold_bcs | slow, 1.08 V, 0 C, passives bcs |
| ff_hot_wcs | fast, 1.32 V, 70 C, passives wcs |

| Figure (row, limit) | ss_cold_hv | ff_hot_lv | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| int1 gain, worst of 0/27/70 C (int1_gain, >= 60 dB) | 68.63 dB | 67.38 dB | 65.67 dB | 69.21 dB |
| int1 gain, 2 samples (int1_gain_mismatch, >= 55 dB) | 70.66, 70.70 dB | 67.34, 67.18 dB | 69.20, 69.06 dB | 69.25, 69.22 dB |
| bias start-up, 1 us ramp (bias_startup, <= 50 us) | 0.76 us | 0.56 us | 0.90 us | 0.033 us |
| int2 phase margin (int2_stability, >= 60 deg) | 91.9 deg | 92.2 deg | 92.5 deg | 92.1 deg |
| int2 common mode (int2_cmfb, <= 25 mV) | 0.24 mV | 1.11 mV | 1.52 mV | 4.31 mV |
| comparator offset, samples 1 and 2 | 1.47, -0.97 mV | 1.63, -1.13 mV | 1.44, -0.91 mV | 1.74, -1.18 mV |
| comparator decision time at 1 mV, samples 1 and 2 | 4.8, 5.0 ns | 4.0, 4.1 ns | 8.3, 8.6 ns | 3.2, 3.3 ns |
| switch settling (switch_settle, <= 10 ppm), DAC of bb77819 | 0.021 ppm | 1.11 ppm | 0.045 ppm | 0.14 ppm |
| non-overlap gaps (clkgen_gap, clkgen_gap_21, 10 .. 50 ns) | 34.35, 34.34 ns | 14.67, 14.65 ns | 18.46, 18.44 ns | 28.93, 28.94 ns |

No run failed and every block worked at every crossing. `make crossed` exited with status 2, because signoff
reported two rows missed at every crossing, neither of them a limit of these blocks at these corners:

- int1_gain_stretch (>= 72 dB), the stretch goal, missed with the same figures as int1_gain (65.67 .. 69.21 dB);
  it is missed at the locked corners too.
- comp_offset's figure is 3 sigma about the mean of the samples, and from two samples that statistic is not an
  estimate: signoff printed 5.26 to 6.48 mV. The two samples' offsets themselves are within 1.8 mV at every crossing.
  The row is judged on 20 samples at tt in CI.

The bias start-up with the 1 ms ramp read 0 us at every crossing (the current is within 5 % when the ramp ends).
Against the record before this one (2026-12-21 01:40 to 02:25 UTC, int1 drawn before its halves were matched), the
comparator's decision time, read on Q, is 1.3 to 1.5 times longer at every crossing (3.3 ns then, 4.8 ns now at
ss_cold_hv): Q and its twin have carried 200 fF each since f996aac (02:23 UTC), after most of that record had run.
int1's gains moved by at most 0.9 dB (its halves are now drawn alike) and the other figures by at most 0.04 us and
0.01 mV.

Conversions and the offset row were not run at the crossings: a whole conversion takes about an hour of one core
(README, run times), and the specification judges them at the locked corners.

Nothing failed at the crossings: every block worked at each of them and met its limits there; the two rows that
signoff reported missed (the stretch goal and a two-sample statistic) are explained above.
