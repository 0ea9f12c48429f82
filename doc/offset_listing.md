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

`make offset-listing OFFSET_JOBS=2` on 2026-12-20 (19:34 to 19:58 UTC), which runs
`signoff sim signoff/mocza.toml offset --corner C --samples 20 -j 2` at ss_cold and at ff_hot and lists the logs
with `benches/offset_listing.py`. Schematics (int1 as committed in bd7910a), no layout. Every one of the 40 runs
finished. int1 went back to its drawn sizes afterwards (commit b88c4f7), because the resized drawing missed int1_settle
at ss_cold, and the CI run of 2026-12-20 21:00 simulates the drawn int1's extraction, whose own offset is about
-1.0 mV at ss_cold and -3.2 mV at ff_hot (doc/failures.md).

| Corner | Sample | offset_uv | dac_share_uv | int1_share_uv | Within +-250 uV |
|---|---|---|---|---|---|
| ss_cold | 1 | 149.3 | 137.2 | 12.1 | yes |
| ss_cold | 2 | 40.7 | 33.8 | 6.9 | yes |
| ss_cold | 3 | 23.2 | 10.5 | 12.6 | yes |
| ss_cold | 4 | -19.4 | -45.3 | 25.9 | yes |
| ss_cold | 5 | -199.8 | -182.7 | -17.1 | yes |
| ss_cold | 6 | 76.0 | 34.2 | 41.7 | yes |
| ss_cold | 7 | 142.6 | 97.8 | 44.8 | yes |
| ss_cold | 8 | -33.2 | -46.6 | 13.3 | yes |
| ss_cold | 9 | -110.1 | -110.4 | 0.3 | yes |
| ss_cold | 10 | 34.4 | 49.2 | -14.8 | yes |
| ss_cold | 11 | -0.0 | -2.7 | 2.6 | yes |
| ss_cold | 12 | -58.2 | -17.6 | -40.6 | yes |
| ss_cold | 13 | -15.4 | -2.1 | -13.2 | yes |
| ss_cold | 14 | 12.0 | 40.7 | -28.7 | yes |
| ss_cold | 15 | -80.6 | -119.7 | 39.1 | yes |
| ss_cold | 16 | 273.2 | 251.7 | 21.4 | no |
| ss_cold | 17 | -72.7 | -61.3 | -11.4 | yes |
| ss_cold | 18 | 44.5 | 48.9 | -4.4 | yes |
| ss_cold | 19 | 146.1 | 129.6 | 16.4 | yes |
| ss_cold | 20 | -23.5 | -25.4 | 2.0 | yes |
| ff_hot | 1 | 165.2 | 137.2 | 28.0 | yes |
| ff_hot | 2 | 64.4 | 33.8 | 30.6 | yes |
| ff_hot | 3 | -21.3 | 10.5 | -31.8 | yes |
| ff_hot | 4 | 25.4 | -45.3 | 70.7 | yes |
| ff_hot | 5 | -180.6 | -182.7 | 2.1 | yes |
| ff_hot | 6 | 97.8 | 34.2 | 63.6 | yes |
| ff_hot | 7 | 195.9 | 97.8 | 98.1 | yes |
| ff_hot | 8 | -5.1 | -46.6 | 41.4 | yes |
| ff_hot | 9 | -147.5 | -110.4 | -37.1 | yes |
| ff_hot | 10 | 15.5 | 49.2 | -33.7 | yes |
| ff_hot | 11 | 23.4 | -2.7 | 26.0 | yes |
| ff_hot | 12 | -91.5 | -17.6 | -73.9 | yes |
| ff_hot | 13 | -3.4 | -2.1 | -1.2 | yes |
| ff_hot | 14 | 30.3 | 40.7 | -10.4 | yes |
| ff_hot | 15 | -86.9 | -119.7 | 32.7 | yes |
| ff_hot | 16 | 294.9 | 251.7 | 43.2 | no |
| ff_hot | 17 | -101.6 | -61.3 | -40.3 | yes |
| ff_hot | 18 | 29.6 | 48.9 | -19.3 | yes |
| ff_hot | 19 | 178.5 | 129.6 | 48.8 | yes |
| ff_hot | 20 | -30.7 | -25.4 | -5.2 | yes |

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
- Nominal runs without mismatch: 8.3 uV at tt (the first bench read 8.8 uV), 2.7 uV at ss_cold, 13.7 uV at ff_hot.
- Solver: ss_cold sample 16 reads 273.212, 273.170, 273.045 and 273.083 uV at reltol 3e-5, 1e-4, 2e-4 and 3e-4. The
  whole listing run again at reltol 3e-4 (2026-12-20, 20:03 to 20:19 UTC, `-j 3`) stayed within 0.84 uV of the table
  above in 39 samples (median 0.19 uV); its ss_cold sample 2 stopped with "timestep too small" on VREFP, so the
  bench keeps reltol 1e-4.
- Steady state: eight cycles of sample 16 read 272.3 .. 274.0 uV a cycle at ss_cold and 295.0 .. 295.8 uV at ff_hot,
  against the bench's 273.2 and 294.9 uV.
- Run time of one run in the listing above (wall time on the shared eight cores, load average about 5):
  69 .. 93 s at ss_cold (median 78 s) and 50 .. 64 s at ff_hot (median 56 s); 57 s at tt. The first bench took about
  3 min alone.
