# Crossed corners

Each block's shortest bench, run once outside CI at the crossings that the specification's ranges allow, with
`make crossed CROSSED_JOBS=1` on 2026-12-21 (01:40 to 02:25 UTC). The corners are in
`signoff/crossed/mocza_crossed.toml`, which includes `signoff/mocza.toml` and adds four corners; the locked corners
stay as they are. Each corner ran int1_gain (at 0, 27 and 70 C, int1 from its extraction), bias_startup (1 us and
1 ms ramps), int2_loop, comp_decide (2 mismatch samples), switch_settle and clkgen_gaps, and int1_gain once more in
2 mismatch samples; the other blocks are their schematics. int1's drawing was the one before its halves were matched (commit 2418742) for the first three
corners; the build was redrawn (merge of branch sym) while ff_hot_wcs ran, so that corner may have read either.

| Corner | Process, supply, temperature, passives |
|---|---|
| ss_cold_hv | slow, 1.32 V, 0 C, passives wcs |
| ff_hot_lv | fast, 1.08 V, 70 C, passives bcs |
| ss_cold_bcs | slow, 1.08 V, 0 C, passives bcs |
| ff_hot_wcs | fast, 1.32 V, 70 C, passives wcs |

| Figure (row, limit) | ss_cold_hv | ff_hot_lv | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| int1 gain, worst of 0/27/70 C (int1_gain, >= 60 dB) | 68.14 dB | 66.47 dB | 65.34 dB | 68.53 dB |
| int1 gain, 2 samples (int1_gain_mismatch, >= 55 dB) | 70.51 dB | 66.54 dB | 68.81 dB | 68.55 dB |
| bias start-up, 1 us ramp (bias_startup, <= 50 us) | 0.77 us | 0.59 us | 0.92 us | 0.069 us |
| int2 phase margin (int2_stability, >= 60 deg) | 91.9 deg | 92.2 deg | 92.5 deg | 92.1 deg |
| int2 common mode (int2_cmfb, <= 25 mV) | 0.24 mV | 1.11 mV | 1.52 mV | 4.31 mV |
| comparator offset, samples 1 and 2 | 1.47, -0.97 mV | 1.63, -1.13 mV | 1.44, -0.91 mV | 1.74, -1.18 mV |
| comparator decision time at 1 mV | 3.3, 3.4 ns | 2.8, 2.9 ns | 6.3, 6.6 ns | 2.1, 2.2 ns |
| switch settling (switch_settle, <= 10 ppm) | 0.021 ppm | 1.11 ppm | 0.044 ppm | 0.14 ppm |
| non-overlap gaps (clkgen_gap, 10 .. 50 ns) | 34.35 ns | 14.67 ns | 18.46 ns | 28.93 ns |

Every block worked at every crossing, and every row that the runs judged was met, with two remarks:

- comp_offset's figure is 3 sigma about the mean of the samples; from two samples that statistic is not an estimate
  (signoff printed 5.4 to 6.5 mV). The two samples' offsets themselves are within 1.8 mV at every crossing, as at tt
  (3.07 and -1.14 mV there). The row is judged on 20 samples at tt in CI.
- At ff_hot_wcs signoff did not judge bias_startup: the bench printed start_us = 0.033 us for one output, which
  signoff took for a figure in the wrong unit. The bench prints microseconds; its [[bench]] now says so
  (`as_printed = ["start_us"]`).

Conversions were not run at the crossings: a whole conversion takes about 40 minutes of one core, and conversions
still stop at the locked corners (signoff/pending).
