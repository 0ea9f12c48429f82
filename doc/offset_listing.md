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

`make offset-listing OFFSET_JOBS=2` on 2026-12-21 (00:47 to 01:12 UTC), which runs
`signoff sim signoff/mocza.toml offset --corner C --samples 20 -j 2` at ss_cold and at ff_hot and lists the logs
with `benches/offset_listing.py`. int1 is its extracted layout (layout/int1.py as committed in defa06e, drawn sizes:
Mn1 at L = 3 um, Mn21 and Mn22 alike); bias, clkgen and the DAC are schematics. Every one of the 40 runs finished.
39 of 40 samples are within +-250 uV; ff_hot sample 7 reads 275.3 uV, 177.5 uV of it int1's. Sample 16, whose DAC
share alone is 251.7 uV, passes at both corners here: its int1 share is -36.1 and -21.3 uV.

| Corner | Sample | offset_uv | dac_share_uv | int1_share_uv | Within +-250 uV |
|---|---|---|---|---|---|
| ss_cold | 1 | 160.7 | 137.2 | 23.5 | yes |
| ss_cold | 2 | 46.7 | 33.8 | 12.8 | yes |
| ss_cold | 3 | 64.1 | 10.5 | 53.6 | yes |
| ss_cold | 4 | 4.7 | -45.3 | 50.0 | yes |
| ss_cold | 5 | -190.0 | -182.7 | -7.3 | yes |
| ss_cold | 6 | 52.1 | 34.2 | 17.8 | yes |
| ss_cold | 7 | 163.3 | 97.8 | 65.5 | yes |
| ss_cold | 8 | 8.9 | -46.6 | 55.5 | yes |
| ss_cold | 9 | -139.3 | -110.4 | -29.0 | yes |
| ss_cold | 10 | 10.4 | 49.2 | -38.8 | yes |
| ss_cold | 11 | -24.1 | -2.7 | -21.4 | yes |
| ss_cold | 12 | -25.2 | -17.6 | -7.7 | yes |
| ss_cold | 13 | 23.4 | -2.1 | 25.6 | yes |
| ss_cold | 14 | 46.0 | 40.7 | 5.2 | yes |
| ss_cold | 15 | -59.9 | -119.7 | 59.8 | yes |
| ss_cold | 16 | 215.6 | 251.7 | -36.1 | yes |
| ss_cold | 17 | -112.7 | -61.3 | -51.4 | yes |
| ss_cold | 18 | 28.6 | 48.9 | -20.3 | yes |
| ss_cold | 19 | 98.9 | 129.6 | -30.7 | yes |
| ss_cold | 20 | -41.3 | -25.4 | -15.8 | yes |
| ff_hot | 1 | 175.5 | 137.2 | 38.2 | yes |
| ff_hot | 2 | 173.5 | 33.8 | 139.7 | yes |
| ff_hot | 3 | 124.1 | 10.5 | 113.5 | yes |
| ff_hot | 4 | 87.1 | -45.3 | 132.4 | yes |
| ff_hot | 5 | -203.0 | -182.7 | -20.4 | yes |
| ff_hot | 6 | 14.9 | 34.2 | -19.4 | yes |
| ff_hot | 7 | 275.3 | 97.8 | 177.5 | no |
| ff_hot | 8 | -6.7 | -46.6 | 39.9 | yes |
| ff_hot | 9 | -92.2 | -110.4 | 18.2 | yes |
| ff_hot | 10 | 59.2 | 49.2 | 10.0 | yes |
| ff_hot | 11 | -83.7 | -2.7 | -81.0 | yes |
| ff_hot | 12 | 61.9 | -17.6 | 79.5 | yes |
| ff_hot | 13 | 37.1 | -2.1 | 39.2 | yes |
| ff_hot | 14 | 19.9 | 40.7 | -20.8 | yes |
| ff_hot | 15 | -56.1 | -119.7 | 63.6 | yes |
| ff_hot | 16 | 230.4 | 251.7 | -21.3 | yes |
| ff_hot | 17 | -92.9 | -61.3 | -31.6 | yes |
| ff_hot | 18 | 1.5 | 48.9 | -47.4 | yes |
| ff_hot | 19 | 145.2 | 129.6 | 15.6 | yes |
| ff_hot | 20 | 47.2 | -25.4 | 72.7 | yes |

| Corner | Samples | sd offset_uv | sd dac_share_uv | sd int1_share_uv | mean int1_share_uv |
|---|---|---|---|---|---|
| ff_hot | 20 | 119.6 | 98.4 | 68.6 | 34.9 |
| ss_cold | 20 | 100.2 | 98.4 | 36.9 | 5.5 |
| all | 40 | 109.9 | 97.1 | 56.4 | 20.2 |

int1's share has a sigma of 36.9 uV (ss_cold) and 68.6 uV (ff_hot) against R6's 20 uV budget, near the 47 and
77 uV that the schematic of the same sizes gave in the review's decks. Before the halves were drawn alike
(doc/failures.md, Layout of int1), the same bench read -1206 .. -728 uV at ss_cold and -3500 .. -2754 uV at ff_hot
on the extraction.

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
- Nominal runs on the extraction of defa06e without mismatch: -4.6 uV at ss_cold and 0.6 uV at ff_hot (`ngspice -b run.sp`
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
