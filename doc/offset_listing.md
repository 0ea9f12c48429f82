# Offset listing

The offset bench (`benches/offset.sp`) measures the unchopped, untrimmed offset by charge balance: zero input, the
DAC at mid-scale with all 130 unit instances, the chopper and real switches, mismatch on. Cycle 0 opens with a 2 us
PH1 in which int1 is cleared and integrates uncounted; cycle 1 auto-zeroes and integrates once, and offset_uv is the
change of int1's differential output over that cycle, read 100 ns before each PH2 ends, over Cs/Ci = 2.

From the same deck and seed, the bench reads the capacitance of each of the 128 switched units after its transient
and computes the DAC's share: a unit at VREFP moves C (VREFP - VIN) onto its summing node and one at VREFN takes
C (VIN - VREFN), and the net charge of the P half less the N half, with its sign turned, over the mean sampling
capacitance, is the input that the DAC's mismatch alone mimics (dac_share_uv). The half units sit at one level in
both phases at mid-scale and move no charge. The remainder, int1_share_uv = offset_uv - dac_share_uv, is mostly
int1, with the mismatch of the DAC's switches.

## Run

`make offset-listing OFFSET_JOBS=2 OFFSET_OUT=build/signoff/offset-listing2` on 2026-12-21 (01:34 to 02:00 UTC),
which runs `signoff sim signoff/mocza.toml offset --corner C --samples 20 -j 2` at ss_cold and at ff_hot and lists
the logs with `benches/offset_listing.py`. int1 is its extracted layout (layout/int1.py as committed in 679ac6b,
drawn sizes: Mn1 at L = 3 um, Mn21 and Mn22 alike); bias, clkgen and the DAC are schematics. Every measured sample
is within +-250 uV: ss_cold -177.1 .. 166.9 uV over 19 samples, ff_hot -198.6 .. 192.8 uV over 20. ss_cold
sample 12 stopped with "timestep too small" on node vrefp at 11.81 us, 45 ns after PH2 of cycle 0 ended, as the
DAC's rails switch (doc/failures.md, Stops on VREFP), so the make target failed and the row is not met. Sample 16,
whose DAC share alone is 251.7 uV, reads 160.5 uV at ss_cold and 230.4 uV at ff_hot.

| Corner | Sample | offset_uv | dac_share_uv | int1_share_uv | Within +-250 uV |
|---|---|---|---|---|---|
| ss_cold | 1 | 166.9 | 137.2 | 29.7 | yes |
| ss_cold | 2 | -57.5 | 33.8 | -91.3 | yes |
| ss_cold | 3 | 0.8 | 10.5 | -9.7 | yes |
| ss_cold | 4 | -46.3 | -45.3 | -1.0 | yes |
| ss_cold | 5 | -158.7 | -182.7 | 24.0 | yes |
| ss_cold | 6 | -16.1 | 34.2 | -50.4 | yes |
| ss_cold | 7 | 15.3 | 97.8 | -82.5 | yes |
| ss_cold | 8 | -90.7 | -46.6 | -44.1 | yes |
| ss_cold | 9 | -177.1 | -110.4 | -66.7 | yes |
| ss_cold | 10 | 36.1 | 49.2 | -13.1 | yes |
| ss_cold | 11 | -68.8 | -2.7 | -66.2 | yes |
| ss_cold | 13 | 19.7 | -2.1 | 21.9 | yes |
| ss_cold | 14 | -29.3 | 40.7 | -70.1 | yes |
| ss_cold | 15 | -139.8 | -119.7 | -20.1 | yes |
| ss_cold | 16 | 160.5 | 251.7 | -91.2 | yes |
| ss_cold | 17 | 18.0 | -61.3 | 79.3 | yes |
| ss_cold | 18 | 32.4 | 48.9 | -16.5 | yes |
| ss_cold | 19 | 96.9 | 129.6 | -32.7 | yes |
| ss_cold | 20 | -46.1 | -25.4 | -20.7 | yes |
| ff_hot | 1 | 192.8 | 137.2 | 55.5 | yes |
| ff_hot | 2 | 29.4 | 33.8 | -4.4 | yes |
| ff_hot | 3 | 40.2 | 10.5 | 29.7 | yes |
| ff_hot | 4 | -49.1 | -45.3 | -3.8 | yes |
| ff_hot | 5 | -45.0 | -182.7 | 137.7 | yes |
| ff_hot | 6 | 2.2 | 34.2 | -32.0 | yes |
| ff_hot | 7 | -46.3 | 97.8 | -144.1 | yes |
| ff_hot | 8 | -109.5 | -46.6 | -63.0 | yes |
| ff_hot | 9 | -198.6 | -110.4 | -88.3 | yes |
| ff_hot | 10 | 26.3 | 49.2 | -22.9 | yes |
| ff_hot | 11 | -47.5 | -2.7 | -44.8 | yes |
| ff_hot | 12 | -21.9 | -17.6 | -4.4 | yes |
| ff_hot | 13 | -50.4 | -2.1 | -48.3 | yes |
| ff_hot | 14 | -36.6 | 40.7 | -77.4 | yes |
| ff_hot | 15 | -91.3 | -119.7 | 28.4 | yes |
| ff_hot | 16 | 106.9 | 251.7 | -144.9 | yes |
| ff_hot | 17 | 48.0 | -61.3 | 109.3 | yes |
| ff_hot | 18 | 0.9 | 48.9 | -48.0 | yes |
| ff_hot | 19 | 147.5 | 129.6 | 17.9 | yes |
| ff_hot | 20 | 8.8 | -25.4 | 34.2 | yes |

| Corner | Samples | sd offset_uv | sd dac_share_uv | sd int1_share_uv | mean int1_share_uv |
|---|---|---|---|---|---|
| ff_hot | 20 | 88.4 | 98.4 | 72.5 | -15.7 |
| ss_cold | 19 | 94.2 | 100.8 | 46.0 | -27.4 |
| all | 39 | 90.2 | 98.3 | 60.6 | -21.4 |

int1's share has a sigma of 46.0 uV (ss_cold, 19 samples) and 72.5 uV (ff_hot) against R6's 20 uV budget, near
the 47 and 77 uV that the schematic of the same sizes gave in the review's decks. Before the halves were drawn
alike (doc/failures.md, Layout of int1), the same bench read -1206 .. -728 uV at ss_cold and -3500 .. -2754 uV at
ff_hot on the extraction. Each unit of a matched row is a device of its own with its own mismatch draw, so a
sample's int1 share differs between drawings even with the same seed.

## Earlier run: the first drawing with the halves alike

`make offset-listing OFFSET_JOBS=2` on 2026-12-21 (00:47 to 01:12 UTC), int1 extracted from layout/int1.py as
committed in defa06e (twin trunks and tracks side by side, also for the gates). All 40 runs finished; 39 of 40
samples within +-250 uV, ff_hot sample 7 at 275.3 uV (177.5 uV of it int1's).

| Corner | Samples | sd offset_uv | sd dac_share_uv | sd int1_share_uv | mean int1_share_uv |
|---|---|---|---|---|---|
| ff_hot | 20 | 119.6 | 98.4 | 68.6 | 34.9 |
| ss_cold | 20 | 100.2 | 98.4 | 36.9 | 5.5 |
| all | 40 | 109.9 | 97.1 | 56.4 | 20.2 |

## Earlier run: the resized int1 on the schematic

`make offset-listing OFFSET_JOBS=2` on 2026-12-20 (19:34 to 19:58 UTC), schematics only, int1 as committed in
bd7910a (Mn1 at L = 5 um, Mn22 three times wider, M1 at L = 4 um); int1 went back to its drawn sizes afterwards
(commit b88c4f7), because the resized drawing missed int1_settle at ss_cold. 2 of 40 samples were over 250 uV, both
sample 16 (273.2 uV at ss_cold, 294.9 uV at ff_hot).

| Corner | Samples | sd offset_uv | sd dac_share_uv | sd int1_share_uv | mean int1_share_uv |
|---|---|---|---|---|---|
| ff_hot | 20 | 119.9 | 98.4 | 43.8 | 11.6 |
| ss_cold | 20 | 106.1 | 98.4 | 22.9 | 5.5 |
| all | 40 | 111.8 | 97.1 | 34.7 | 8.5 |

The DAC share is the same at both corners because the capacitors' corner scales the charge and the sampling
capacitance alike. Its sigma over these 20 seeds, 98.4 uV, is above the 86 uV that cap_cmim's 1 % over the root of
the area gives for 128 units, and sample 16 alone takes 251.7 uV of the 250 uV limit.

## Checks of the bench

- Known case: a throw-away DAC copy whose unit p0 (at VREFP in PH2) has 1 % more area, run at tt without mismatch,
  reads dac_share_uv = -62.0 uV and offset_uv = -53.6 uV, against 0.0 and 8.3 uV for the plain DAC: the offset moves
  by -61.9 uV, as the share says. A whole 1 % of a 100 fF unit at 0.4 V over 6.4 pF is -62.5 uV.
- Nominal runs on the extraction without mismatch: -9.4 uV at ss_cold and 4.6 uV at ff_hot for 679ac6b, -4.6 and
  0.6 uV for defa06e (`ngspice -b run.sp`
  in copies of the listing's sample-1 run folders with the kit's corner libraries taken without `_mismatch`,
  2026-12-21). Before the halves were drawn alike, the extraction's samples all sat near -1.0 mV (ss_cold) and
  -3.1 mV (ff_hot).
- Nominal runs on the schematic without mismatch: 8.3 uV at tt (the first bench read 8.8 uV), 2.7 uV at ss_cold, 13.7 uV at ff_hot.
- Solver: ss_cold sample 16 reads 273.212, 273.170, 273.045 and 273.083 uV at reltol 3e-5, 1e-4, 2e-4 and 3e-4. The
  whole listing run again at reltol 3e-4 (2026-12-20, 20:03 to 20:19 UTC, `-j 3`) stayed within 0.84 uV of the table
  above in 39 samples (median 0.19 uV); its ss_cold sample 2 stopped with "timestep too small" on VREFP, so the
  bench keeps reltol 1e-4.
- Steady state: eight cycles of sample 16 read 272.3 .. 274.0 uV a cycle at ss_cold and 295.0 .. 295.8 uV at ff_hot,
  against the bench's 273.2 and 294.9 uV.
- Run time of one run in the listing above (wall time on the shared eight cores, load average about 5):
  69 .. 93 s at ss_cold (median 78 s) and 50 .. 64 s at ff_hot (median 56 s); 57 s at tt. The first bench took about
  3 min alone.
