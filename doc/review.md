# Review table

The findings of the plan's design review (R1 to R10), of its second review (S1 to S3), of the review of the first
cut's conversion deck (W1 to W7), of the review of the conversions that stopped (W8 to W11) and of the changed plan's
review (R11 to R18), with what closes each.
The cases themselves, their severity and their fixes are in the design review document (`doc/design_review.rst`).
Figures of rows R1 to S3 are from the transistor schematics and the CI run of 2026-12-20 03:32 (`.ci/run` on a clean
clone) unless another run is named. Rows W1 to W7 name their own runs; "CI run 21:00" and "CI run 02:32" are `.ci/run` on a clean
clone with an empty HOME, started 2026-12-20 21:00 and 2026-12-21 02:32, in which int1 is simulated from its
extraction and the other blocks from their schematics. Rows W8 to R18 cite "conv9", `signoff sim signoff/mocza.toml
conv -j 9` on commit bb77819 (2026-12-21 21:16 to 22:07 UTC, int1 extracted, the nine CI points with the CI's decks),
and the CI run that landed with them (README).

| Finding | Status | Closed by |
|---|---|---|
| R1 comparator timing | Closed in the circuit and the control | The comparator holds Q in a set-reset latch for the cycle (comp_decide in the CI run: Q held through the reset half in all 20 samples at tt; its other corners were run only on the earlier comparator, before the reset delay). The control takes Q into a register as PH1 rises, one non-overlap gap after the strobe, moves its state as PH1 falls, and the bit decided after integration n steers integration n+1; the tests of the conversion bench's reader check this on the logic in d_cosim (`tests/test_conv.py`, a comparator that flips every cycle gives alternating fine bits). The logic bench (`signoff sim signoff/mocza.toml logic_bench`, 2026-12-21, around the ideal analog path until the model lands) checks in every fine integration of 21 conversions that the level follows the Q taken after the integration before: 0 failures. |
| R2 half unit in the N half | Closed | dac_charge (`signoff sim signoff/mocza.toml dac_charge` at each corner; no row runs it in CI), rerun on the DAC without its N-half inverters (2026-12-21 21:20 UTC, commit bb77819): HS = HI moves at most 2.8e-4 of a unit, HI alone +0.4999 .. +0.5004 unit and HS alone -0.5009 .. -0.4998 unit in each half, at tt, ss_cold and ff_hot. |
| R3 int1 common-mode loop | Built; its 2048-cycle record is still to run | int1 has a passive switched-capacitor common-mode loop (four 1.6 pF capacitors) sized to hold 0.6 V +- 25 mV of input common mode within +-50 mV. conv prints int1's output common mode: in conv9 its peak from VCM during the 128 fine cycles read 27.7 to 90.9 mV, over the 50 mV it was sized for in four of the nine conversions (ss_cold 54.8, 90.9, 68.3 mV; ff_hot -70 % 61.4 mV). The 2048-cycle record at ss_cold and ff_hot is pending (int1_cm_record). |
| R4 resets | Closed in the control | The control clears int1 in the PH1 of cycles 0 to 8 and holds int2 in reset until fine cycle 1, which the logic bench checks in every integration (0 failures, 2026-12-21); the logic fault, int2 let out of reset at the half-LSB step, gives 22. The conversions at -70 %, +5 % and +60 % of full scale run in CI and all finish (conv9: 1.53 to 35.10 ppm). |
| R5 end ranges | Closed in the control and decimator; sweeps to come | The half unit centres the ranges at -0.5 .. 1.5 and 62.5 .. 64.5 (the logic bench at k = 0 and 63 with both half bits, +-0.795 V and +-0.8 V, `tests/test_decimate.py`, and the reader tests with a comparator stuck high and low, which give k = 63 with the top range and k = 0 with the bottom range). `make conv-ends` (2026-12-21 22:08 UTC, commit bb77819, int1 extracted) converted both ends at tt without a stop: k = 0 half 0 at -0.79 V (112.92 ppm) and k = 63 half 1 at +0.79 V (135.80 ppm), 0 wrong decisions; but the model read 106.81 and 129.70 ppm from them (over model_agreement's 100) and Q was not held after one strobe (136.72 us) at -0.79 V; causes not traced (pending row conv_ends). |
| R6 offset budget | Rows run; int1's share is over its budget | The offset bench counts one integration at zero input with all 130 units, the chopper and mismatch, and prints each sample's DAC share (from the units' own capacitances) and the remainder. `make offset-listing` (2026-12-20, `doc/offset_listing.md`): DAC share sigma 98.4 uV over the 20 seeds, int1's share 22.9 uV (ss_cold) and 43.8 uV (ff_hot), over the 20 uV budget; 2 of 40 samples over 250 uV, both sample 16, whose DAC share alone is 251.7 uV. |
| R7 CI time | Missed; recorded | 1,055 transistors since the N-half inverters went (budget 2,500); conv9: 35.6 to 42.2 min of one core a conversion (W9). In the CI run 21:00 a conversion took 37 to 47 min of one core (171,000 to 215,000 Newton iterations at about 12 ms), against 10 min; an offset run 89 to 130 s against 1 min (50 to 93 s in `make offset-listing`); the whole CI 64 min and 359 core-minutes against 200 (README; pending rows conv_runtime, offset_runtime, ci_runtime). Earlier: 53 and 61 min a conversion in the CI run of 03:32. |
| R8 model agreement | Closed | conv runs the model on the same conversion, from parameters it simulates itself at its corner, and prints model_diff_ppm. conv9: 0 to 30.52 ppm over the nine conversions, against 100. Met. |
| R9 non-overlap | Closed | clkgen_gaps: gaps 14.7 ns (ff_hot), 23.7 ns (tt; `signoff sim signoff/mocza.toml clkgen_gaps --corner tt`, 2026-12-20), 35.4 ns (ss_cold), one rhigh and cap_cmim edge each; rows clkgen_gap and clkgen_gap_21. |
| R10 logic power | Closed | conv's power_uw adds the control's bound from a Yosys synthesis against the typical Liberty (368 cells; 0.80 uW in the tt conversion that ran through, 0.83 uW at ff_hot). |
| S1 control edge | Fixed | The control's registers take the falling edge of PH1, so SEL, HS and HI change in the non-overlap gap before PH2 closes the reference switches (`tests/cases/events_*.txt`, generated for PH1). The logic bench fails any change of them more than 10 ns after PH1 falls, outside a reset. |
| S2 comparator offset at the input | Fixed; the model part is pending | Ci = 3.2 pF and adder weights 2/3 and 1/3; comp_offset row: 3 sigma within -4.30 .. 4.15 mV at the comparator over 20 samples, under 5 mV at the input. Drawing the offset with clipping in model_inl comes with the model. |
| S3 input common mode | Open | The common-mode loop was sized for 0.6 V +- 25 mV. `make icm-range` (2026-12-21 22:08 UTC, commit bb77819, int1 extracted, tt +5 %) converted at 0.54 V and 0.66 V of input common mode with every conversion row met (21.36 and 13.73 ppm, model 22.89 and 15.26 ppm from them), but int1's output common mode peaked 137.5 and 117.9 mV from VCM in the 128 fine cycles, against the +-50 mV the loop was sized for; a wider range needs larger capacitors or cancellation at the input. Pending (icm_range). |
| W1 decisions made by the solver | Closed in the circuit; the tight record did not finish | The comparator is self-timed: it resets about 10 ns after its first latch node falls, so it is no longer bistable at the PH1 edge, and its NOR output latch carries 200 fF a side, three times the charge that one solver step may get wrong unseen (doc/failures.md: decisions flipped while the strobe was high, Q flipped in one step; the done latch still flipped at 200 fF, W2). conv prints wrong_decisions, held at 0 by the own row conv_decisions. conv9: 0 wrong decisions in all nine conversions (121 to 131 judged strobes each); met. Decks of 12.6 cycles at tt (2026-12-20): the CI settings and chgtol 1e-15 with trtol 1 gave the same twelve decisions; `make conv-tight` (a whole conversion both ways) did not finish (R17). |
| W2 Q not held through the reset | Closed | The comparator's latch resets long before the PH1 edge and the NOR latch holds Q (200 fF a side). In the CI run 02:32 Q left its rail in 3 strobes of the stopped ff_hot conversions, as STROBE fell: the done latch flipped in a 1.4 ns step that stepped over the end of the clock source's edge, and restarted the latch (read on the waveforms, doc/failures.md). The clock is now a PWL source whose edge corners are breakpoints; conv9: conv_q_hold 0 in all nine conversions. |
| W3 conversions stop | Closed by W8 | Found and fixed: gear-2 losing its step at clock edges and trapezoidal ringing (damped trapezoidal steps, 1 ns clock edges), stiff source nodes (the input pins' pad capacitance, the clock's source, the comparator bench's strobe wire), the comparator's latches starting in their metastable middle (`.ic`). In the CI run 02:32 eight of nine conversions still stopped, each within tens of ns of a clock edge, with no trouble node named (doc/failures.md). Rerun by hand on 2026-12-21: no NaN at the stop, the same stop at every iteration limit and without the kit capacitor's series resistor, and every setting tried of the solver, the control's co-simulation and the kit's passive models moved the stops without removing them; decks without XSPICE stopped too (ngspice naming most often VREFP, the first free node of its list); every stop falls within 45 ns after a CLK edge, most as the next phase rises. Likely cause, read in ngspice 45 and not shown: its Newton loop keeps the solver's pivot order from the first time point and reorders only on a singular factorization; the sparse solver stopped too (doc/failures.md, the stops read at the solver). Stops still come (13 in conv9) and each is passed by a restart (W8). |
| W4 run time | Missed; recorded | conv prints accepted and rejected points, Newton iterations, sim_minutes and cpu_minutes. CI run 02:32: the conversion that ran through took 204,709 Newton iterations and 47 min of one core, against 10; the whole CI 68 min and 445 core-minutes. Since then see W9. Pending conv_runtime and ci_runtime. |
| W5 offset | Row met; int1's share over its budget | int1's halves are drawn alike (the cause of the extraction's offset, traced by balancing its wiring capacitors: doc/failures.md). CI run 02:32: 39 of 40 samples within +-250 uV (-177.2 .. 166.7 uV at ss_cold, -201.0 .. 191.4 uV at ff_hot); ss_cold sample 6 stopped on VREFP (W10). With the 10 fs first step and the present DAC every sample runs: -158.6 .. 240.7 uV at ss_cold and -226.4 .. 245.2 uV at ff_hot (`signoff sim signoff/mocza.toml offset --corner ss_cold,ff_hot --samples 20 -j 2`, 2026-12-21 from 21:17 UTC, and the CI run), met; int1's share 41.2 / 71.3 uV sigma in the same run against its 20 uV budget. Pending (int1_offset_budget). |
| W6 main job fails | Closed by W11 | `make conv` runs the +5 % point at tt through the same deck; see W11. |
| W7 two document folders | Closed | `docs/` folded into `doc/` (commit e356fc9). |
| W8 stops are the solver's | Closed by the chain; its forced-restart record misses (R17) | `benches/conv.py` runs a conversion as a chain of ngspice runs with a checkpoint 2 us into every PH1, written from the saved node voltages when a run ends or stops, and restarts a stop from the newest checkpoint before it, one further back when the same stop comes again (three attempts a stop, thirty a conversion). conv9: all nine conversions finished, with 0, 0, 1 (ff_hot -70, +5, +60 %), 1, 1, 6 (ss_cold) and 0, 5, 1 (tt) restarts; every restart passed the check of the control's outputs and record against its checkpoint. The replay test (`tests/test_replay.py`, Icarus: the replayed control's outputs and record equal the live control's at checkpoints 5 and 70, and a wrong replay fails) and conv's tests of a missing or garbled checkpoint, a stop before the first checkpoint, a stop that three attempts do not pass and a replay that does not match (`tests/test_conv.py`) run in CI. Forced-restart validation: not met, see R17. |
| W9 run time | Missed; recorded | Where a cycle's iterations go (doc/failures.md, conversion run time W9): about half in the 10 ns after each CLK edge, a sixth in the slow edges 30 to 50 ns after, the rest in the flat phases. Kept: a 1 us step limit and the N half's units on the select lines (64 inverters fewer). conv9: 35.6 to 42.2 min of one core a conversion with its restarts (186,607 to 311,279 Newton iterations), against 25 (aim 15), and 44 to 51 min of wall time with nine runs on eight cores; the CI run: 37.7 to 46.3 min of one core, and the whole CI 68 min and 522 core-minutes; a 2-core machine needs under about 11. An offset run about 100 s of one core, against 45 s. Pending conv_runtime, offset_runtime, ci_runtime, model_runtime, with the CI run's times in the README. |
| W10 offset sample that stopped | Closed | The stop fell in clkgen's slow edge, not at the rails; the offset bench now takes a 10 fs first step (`tran 1p`, doc/failures.md). On the DAC before its select inverters were removed all 40 samples ran and the other 39 moved by at most 0.36 uV (2026-12-21 17:52 to 18:27 UTC). With the present DAC, whose samples draw differently (ss_cold sample 1's DAC share 137.2 uV then, -149.1 uV now), all 40 samples ran: -158.6 .. 240.7 uV at ss_cold, -226.4 .. 245.2 uV at ff_hot (`signoff sim signoff/mocza.toml offset --corner ss_cold,ff_hot --samples 20 -j 2`, 2026-12-21 from 21:17 UTC, and the CI run). |
| W11 main job fails | Closed | `make conv` runs `signoff sim signoff/mocza.toml conv --corner tt --at vin_frac=0.05`; that point of conv9 converted with 5 restarts (stops at 566.4, 752.0, 1230.5 and 1406.3 us, the third passed from one checkpoint further back): k = 33, half 1, 6.10 ppm, 40.6 min of one core, its restarts and run time printed. |
| R11 stops on the solver's history | Closed | As W8: every conversion of conv9 and of the CI run finished, its restarts and stop times printed. |
| R12 int1's sampled noise | Open | The noise row is still 3.89 / 4.17 uVrms (CI run); int1's redesign is the next issue. Pending (noise). |
| R13 CI budget | Missed; recorded | README, run times: the CI run's wall time and core-minutes, and how far the conversions are from a 2-core machine. Pending ci_runtime, conv_runtime. |
| R14 restart disturbing circuit and control | Closed | Checkpoints 2 us into PH1; the wrapper (`rtl/mocza_ctrl_cosim.sv`) holds its outputs at the checkpoint's values, replays the recorded inputs one a picosecond and takes its live pins after 10 ns of agreement. d_cosim's outputs still read zero until its 1 ns delay, so a restart's high lines dipped for about 3 ns and moved the coarse strobes' adder inputs by up to 109 uV (40-cycle probes, 2026-12-22); a digital source ORed into each line, holding the checkpoint's levels from the operating point to 1.5 ns (commit 4dab7be), cut that to at most 2.7 uV, but it changed every run's steps and the solver then flipped Q in the CI run, so it was taken back (commit 74c7a14; doc/failures.md, forced restarts part the adder inputs); the dip stands, in PH1 with the reference switches open; conv checks every restart's outputs and record against the checkpoint's. `tests/test_replay.py`; 0 mismatches in the 79 restarts of conv9's nine chains (88 runs; 15 of the restarts after stops, the rest at the ends of 16-cycle runs), and the same in the CI run. |
| R15 Cc and the held noise | Open | With int1's redesign (next issue). |
| R16 restarts that loop | Closed | A repeat goes one checkpoint further back (tt +5 % in conv9: the stop at 1230.50 us came again 1.3 ns later from checkpoint 62 and passed from 61); at most three attempts a stop and thirty a conversion; a stop before the first checkpoint restarts from time zero with another first step (`tests/test_conv.py`). |
| R17 the chain judged by its record | Open: missed by the forced restarts and by any other step history | `benches/same_record.py` judges two runs of one conversion by k, the half bit, the adder inputs up to the first differing decision and the estimates. `make conv-restarts`, ff_hot -70 % with a restart at every checkpoint against the CI chain: the same k, half bit, 138 decisions and estimate each time, adder inputs up to 598.5 uV apart (2026-12-21 22:08 UTC, commit bb77819) and, with the control lines held at restarts (taken back since), 285.4 uV (2026-12-22 17:05 UTC, commit 4dab7be), against 50. The same target's unbroken run with its breakpoints 3 us later, no restart but at its three stops, read up to 468.0 uV from the CI chain with the same decisions and estimate: the CI deck's step control leaves each cycle a few microvolts off in a way that depends on the steps taken, and int2 integrates it, so the 50 uV is missed between any two step histories (doc/failures.md). The CI chain against the same conversion broken only by its one stop: within 42.8 uV (2026-12-21). `make conv-tight` did not finish (its first 16 cycles took 2,940 s; pending conv_tight). Pending conv_restarts. |
| R18 pauses disturb the latch | Closed for pauses; the latch's solver flips are open | No pauses: every node is saved and the checkpoints are written from the saved values after a run ends or stops. conv_q_hold: 0 in all nine conversions of conv9 and of the CI runs on main's conversion deck. Without any pause the solver still flipped the NOR latch, or held it at its middle, in some runs whose steps differed (the ends of the range, 0.66 V of input common mode, and the CI runs of two bench changes taken back on 2026-12-22; doc/failures.md, Q flipped or stalled by the solver). Pending q_latch_solver. |
