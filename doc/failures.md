# Design failures

Each entry is a failure met while building Mocza, its cause and its fix, with the run that showed it: a bench or deck
run once at the corner it gives (`signoff sim signoff/mocza.toml BENCH --corner C`, a deck cut down to a few cycles of
the conversion, or a CI run's deck rerun by hand), or a CI run, which the entry names. Entries up to the drawing of
int1 come from the transistor schematics. From then on every bench of mocza.toml simulates int1's extraction (the
entries under "Layout of int1", the conversion and offset entries of 2026-12-20 and 2026-12-21, and the comparator
entries that read a whole conversion); the entries under "Real-number model" come from the model, its parameters
simulated with int1 extracted; the other blocks stay schematics throughout.

## Converter and control

- **Internal nets that shadowed ports.** The first integration of the six blocks (schematics) drew 560 uA and PH1
  never rose. Cause: ngspice folds node names to lower case, so a block's local buffer output `ph1` was its own input
  port `PH1` and latched the phase line against the phase generator (dac, int1 and int2, every phase and control
  line). Fixed by naming local copies `*_buf`; the supply current fell to 3 uA.
- **The Icarus shim of ngspice 45 hangs on wide ports.** With the control's 79 outputs in one vector, ngspice spun
  forever once 16 or more outputs changed at once: the shim reads each port as one 32-bit word and shifts a 32-bit
  mask by the port width, so a change above bit 14 of a 79-bit port never clears. Fixed by packing the outputs into
  ports of at most 32 bits (`sel_high`, `sel_low`, `record`), in the order the node list gives.
- **An unknown on an output vector at time zero.** Before its reset, the control drove X on its outputs and ngspice
  stopped advancing. Fixed: the conversion deck holds the logic's reset low from time zero, so every register is reset
  before the first edge.
- **State registers on the edge that ends PH2.** Clocking the control on the rising CLK edge moved SEL and HI while
  PH2 could still be closing (second review, case 1); a first fix on the rising edge of PH2 left the select lines
  settling 3 ns into the integration. Fixed: the registers take the falling edge of PH1, half a cycle after the
  strobe, with Q held by the comparator's latch, so SEL, HS and HI settle in the non-overlap gap before PH2 closes the
  reference switches.
- **Registered thermometer code.** Registering all 64 select lines made the control 878 cells (1.67 uW bound). Fixed
  by registering the 7-bit unit count and decoding it combinationally: 368 cells (0.75 uW); a decoder glitch at the
  start of PH2 moves no charge that the end of the integration keeps.
- **Conversions that stop.** In the CI runs of 2026-12-20 (first cut), 7 of the 9 conversions stopped with "timestep
  too small" after 19 to 77 cycles, and both conversions at +-0.79 V after 61 and 113. Causes, traced on 12.6-cycle
  decks (schematic, tt, ss_cold and ff_hot, +5 % of full scale, 2026-12-20) and on clkgen alone: gear-2 lost its step
  at clkgen's first CLK edge once its skew stages were kit delay gates, and trapezoidal integration rang undamped on
  the phase buffers' outputs (+-14 mV from point to point at rest) until Newton failed as the DAC's switches closed.
  Fix in the deck: trapezoidal integration damped toward backward Euler (xmu 0.25), steps of at most 200 ns, 1 ns
  bench clock edges; the ss_cold deck that had stopped at 146 us then ran its 12.6 cycles. In the CI run of 2026-12-20
  21:00 (int1 extracted) 6 of 9 conversions still stopped, after 7 to 94 cycles, near a clock edge: the rate fell, the
  cause stayed. Closed by the chain of runs with restarts (stops answered by restarts, below).
- **Decisions made by the step control (second review, W1 and W2).** The StrongARM's latch nodes were a few fF, under
  ngspice's charge tolerance, so single steps of 1 to 10 ns spanned the strobe, the regeneration and the latch's
  gating, and the reset left Q at mid-supply for a phase. Fix: 100 fF of cap_cmim on each latch node and Q from a NOR
  latch set or cleared only by the latch node that falls; the 12.6-cycle decks decided every strobe over 2 mV right.
  Not enough: the three whole conversions of the CI run of 2026-12-20 21:00 (int1 extracted) took 1 or 2 strobes each
  with the wrong sign. In a three-cycle deck (int1 extracted, tt, 2026-12-20) the latch resolved the third strobe
  right and flipped at 25 ns, STROBE still high, in the step across the PH1 edge: a node that does not move sets no
  limit on the step, and Newton lands on the latch's other state. Closed by the self-timed latch and the clock's
  breakpoints (entries below): 0 wrong decisions and Q held in every conversion of the CI run of 2026-12-21 22:45.
- **Q taken as the latch resets.** With the control taking Q as PH1 falls, one 12.6-cycle deck at ff_hot took a right
  decision as 0: Q fell as the StrongARM reset, 4 ns before the control's edge. Fixed: the control takes Q as PH1
  rises again, one gap after the strobe, far from the reset.
- **A kit flip-flop in the comparator.** A first fix held Q in a kit D flip-flop clocked by PH1; in the converter Q
  followed D while the clock was high, as one 0.7 ns step across the flip-flop's 3 ns clock edge opened its master and
  kept its slave open, so the cell's master-slave race was never simulated. Fixed: no kit storage cell stays in the
  conversion's path; the NOR latch above needs no clock.
- **XSPICE's truncation tolerance.** ngspice lowers trtol from 7 to 1 for the whole circuit when any XSPICE device is
  present ("Reducing trtol to 1 for xspice 'A' devices"), so `.options trtol` had no effect and the step grew by only
  1.2 a point after each edge. Fixed with `set xtrtol=7`, as the conversion's devices of that kind (bridges and logic)
  hold no analog state: a 4-cycle deck went from 1,087 to 516 accepted points and from 132 to 80 s.
- **Conversion run time.** The first whole-converter deck took 73 s of one core a clock cycle (1,430 transistors,
  6,400 Newton iterations a cycle, clustered in the 60 ns after each CLK edge). Three causes, fixed: the node-name
  fault above; the DAC's 6-transistor units (now 4, on shared reference rails); and the adder's floating ADDP and
  ADDN, which touch only the kit capacitors' internal 55 mohm nodes and made KLU's Newton take 15 to 40 iterations a
  point (their wire loads now go to VCM). A DAC cycle fell from 182 s to 4 s on its own.
- **Coarse decisions that changed with the simulator's settings.** With a charge tolerance of 1e-12 or more, with
  trapezoidal integration, or with the truncation tolerance restored, the same conversion gave k = 20, 27 or 36
  instead of 33 at +5 % of full scale. Cause, on the waveforms of ten cycles: the StrongARM's reset dips its high
  node, and the latch's gating by strobe_b was only one inverter (30 ps) ahead of it, so a 0.4 ns step resolved both
  at once and cleared a right Q. Fix: the reset follows STROBE through two kit delay gates (1.1 ns at tt); the same
  ten cycles give the SAR sequence 32, 48, 40, 36, 34, 33 (k = 33) under gear with KLU at trtol 7 and 3, and all 20
  comp_decide samples run (comp_offset 3 sigma -4.30 .. 4.15 mV at tt). ngspice's own sparse solver still gave 36 or
  32, not seen with KLU, which the conversion uses; the deck's tolerances stay.
- **The control read Q as the comparator reset.** The registers took Q at the falling edge of PH1, where STROBE falls
  and the comparator starts its reset, so any disturbance of Q there became a decision. Fixed: the control takes Q
  into a register as PH1 rises, one non-overlap gap after the strobe; the state still moves as PH1 falls.
- **The comparator's output latch cleared at reset.** In the converter, Q fell when STROBE fell: the high latch node
  dips while its precharge shares charge with the input pair's drains, and set and clear were gated by the strobe only
  one inverter ahead of the reset. Fixed by the reset's delay gates (coarse decisions, above).
- **The conversion started with the comparator's latches in their metastable middle.** The +60 % deck at tt stopped
  with "timestep too small" at 9.772 us, 6 ns after the first CLK edge, as Q fell from 0.63 to 0.48 V in one step: the
  operating point had put Q and q_b both at 0.594 V and the StrongARM's nodes level, which the first steps resolved at
  random. Fixed: the deck gives the latches a decided power-on state (`.ic`: Q low, latch_n low), and the same deck
  runs past the first strobe with Q at the rails.
- **A stiff input node.** The -70 % deck at tt stopped at 146.49 us, 6 ns after a falling CLK edge, with "trouble with
  node vinp": the sensor's 1 kohm met only the switches' few tens of fF, a time constant of tens of ps. Fixed with the
  input pins' 1 pF of pad and ESD in the deck; the same conversion runs past that edge.
- **Stops in the CI run of 2026-12-21 02:32.** Eight of nine conversions (int1 extracted) stopped with "timestep too
  small" (KLU names no node) at 0.15 to 2.68 ms, each within tens of ns of a CLK edge, after the stiff nodes and the
  metastable start above were fixed; the ss_cold +60 % deck stops at 146.526 us again when rerun. Breakpoints after
  every CLK edge made it stop earlier (136.764 us): bounding the steps there is not the cure. In its last accepted
  step clkgen's ph1_off rose from 0 to 0.22 V 42 ns after CLK fell, at the start of PH2's rise. Open (W3).
- **The stops, read at the solver (2026-12-21, W3 still open).** Decks of the CI run of 2026-12-21 02:32 (int1
  extracted), rerun by hand; the ss_cold +60 % deck stops at 146.526 us every time. No NaN at the stop, the same stop
  at every iteration limit and without the kit capacitor's series resistor; nine settings of the integration, shunts,
  pivoting, the co-simulation's delays and the rhigh moved the stop without removing it. Decks without XSPICE stopped
  too (five of seven, three naming vrefp), and so did ngspice's sparse solver. Every stop falls within 45 ns after a
  CLK edge, most as the next phase rises; in both traced stops the last accepted step ended as ph1_off began to rise,
  an edge without a breakpoint. Likely cause, read in ngspice 45's Newton loop and KLU interface, not shown: the pivot
  order of the first time point is kept and reordered only when a factorization reports a singular matrix, so solves
  go inaccurate as the matrix changes (the node named is the first free one of the list, vrefp); no setting refreshes
  the pivots. A cut-down deck without the comparator (tt +5 %, no XSPICE, one run) stopped too, on vrefp. Open (W3).
- **Stops answered by restarts (W8, 2026-12-21).** A stop is the solver's state, not the circuit's: a fresh ngspice
  run from a checkpoint before it gets through. Fix: `conv` runs a conversion as a chain of runs of at most 16 cycles
  with a checkpoint 2 us into every PH1, and restarts a stop from the newest checkpoint before it, one further back if
  the same stop comes again (`benches/conv.py`). conv9 (`signoff sim signoff/mocza.toml conv -j 9`, 2026-12-21 21:16
  UTC, commit bb77819, int1 extracted): all nine conversions finished, with 13 stops and 15 restarts, every figure of
  the conversion rows met. A stop still costs 15,000 to 20,000 Newton iterations more than the same span without one
  (tt +5 %).
- **A restart's control outputs reached the nodes wrong.** In the first chained deck (tt +5 %, a restart at checkpoint
  2, 41.06 us) the control's outputs after the replay read 0 where the checkpoint had RST1 and RST2 high. Two causes:
  d_cosim first runs Icarus at the first accepted time point (1.0003 ns), after the wrapper's time-zero outputs were
  due ("output scheduled with impossible delay"), and `parameter realtime SETTLE = 10ns` elaborated to 0 in Icarus 13.
  Fixed: a restart starts with a 1 ns print step (first step 0.1 ns, within the control's 1 ns delay) and the settling
  wait is an integer in picoseconds; every restart since has passed the check against its checkpoint.
- **Conversion run time (W9, 2026-12-21).** One fine cycle from a checkpoint (tt +5 %, checkpoint 11, int1 extracted)
  took 1,801 Newton iterations at 19.5 ms each: 414 in the first 10 ns after CLK falls and 417 after it rises, 136 and
  217 in the 30 to 50 ns after each edge (the slow edge and the next phase), 244 in PH1 and 96 in PH2. Kept: steps of
  at most 1 us and the N half's units driven by the select lines without a second inverter; six cycles from time zero
  took 8,568 iterations and 125 s of device evaluation against 10,611 and 190 s, adder inputs within 30 uV of a run at
  chgtol 1e-15 and trtol 1. Not fixed: still over its row (pending conv_runtime).
- **An unbroken run stopped where the chain had not.** ff_hot -70 % ran through as a chain of 16-cycle runs in conv9,
  but as one run (`CONV_SEGMENT=1000`, 2026-12-21 22:08 UTC, commit bb77819, int1 extracted) it stopped at 1738.289 us
  and passed by one restart, its record agreeing with the chain's by `benches/same_record.py` (the same 138 decisions
  and estimate, adder inputs within 42.8 uV). A stop belongs to a run's history, so the forced restarts are judged
  against the CI chain (`make conv-restarts`).
- **Forced restarts part the adder inputs (open).** `make conv-restarts` (ff_hot -70 %, a restart at each of 138
  checkpoints, 2026-12-21 22:08 UTC, commit bb77819): all 138 decisions and the estimate of the CI chain, adder inputs
  up to 598.5 uV apart against R17's 50. A restart's high control lines dip for about 3 ns (d_cosim's outputs read zero
  until its 1 ns delay), which in 40-cycle probes (2026-12-22 16:33 UTC, feb1161) moved the coarse strobes by up to
  109 uV. Holding the lines by an ORed digital source (commit 4dab7be) cut that to 2.7 uV and the forced run to 285.4
  uV (17:05 UTC), but changed every run's steps and let the solver flip Q in CI (below): taken back (74c7a14). Cause of
  the rest: any change of the steps parts the runs. Unbroken 40-cycle runs with breakpoints 2, 5 or 8 us into PH1
  read up to 73.8 uV apart, and the whole conversion unbroken but for three stops, breakpoints 3 us later (the
  target's floor run, 4dab7be), 468.0 uV from CI's, every decision and the estimate the same: the deck's step control
  (reltol 1e-3, trtol 7) leaves each cycle a few uV off, int1 keeps it and int2 integrates it. A tighter step control
  took 7.4 times as long (conv_tight). Pending conv_restarts.
- **The ends of the range (open).** `make conv-ends` (2026-12-21 22:08 UTC, bb77819; -0.79 V again 2026-12-22 16:35,
  feb1161, same figures): -0.79 V and +0.79 V read 112.92 and 135.80 ppm, the model 106.81 and 129.70 ppm from them,
  over model_agreement's 100. Not traced: only the ends' fine ranges take the half unit, but dac_charge gives each
  half unit's charge within 0.07 %. The -0.79 V Q-hold error is the solver's (next entry).
- **Q flipped or stalled by the solver (open).** At -0.79 V, 30 ns after CLK fell at 146.484 us, Q went from 0 to
  0.906 V and q_b from 1.2 to 0.148 V in one 4.64 ns step across clkgen's slow PH2 edge, every other comparator node
  in reset: nothing drove the NOR latch. With the lines' hold the same flip came at +0.79 V (4 strobes), at 0.66 V of
  input common mode (2; both 2026-12-22 17:15 UTC) and in the CI run of 17:42 UTC (a59801e) at tt -70 % (2), +5 % and
  +60 % (1 each), failing conv_q_hold. Breakpoints every 5 ns from 10 to 50 ns after each CLK fall held Q in three of
  those runs rerun alone, for 3.8 to 8.7 % more iterations; with them in conv (0890476) the CI run of 18:33 UTC held
  the PH2 edges but left Q at 0.53 V, the latch's middle, at ss_cold -70 % after one 267 ns step in PH2. Both taken
  back (74c7a14): main's deck is the one whose CI runs held Q. Cause not proved: a latch's two states and its middle
  all solve so long a step, and a rejected step is retried from its last attempt's nodes. Pending q_latch_solver.
- **int1's excursions included the next conversion.** conv read int1's swing and common-mode peak to the end of the
  run, 0.6 cycle past the last fine strobe, into the next conversion's coarse search: the 1153 mV at -0.79 V was its
  first coarse trial; over the fine cycles it is 90.6 mV. Fixed: the window ends at the last fine strobe (commit
  4dab7be, `tests/test_conv.py`).

## Control testbench and flow

Figures from `python3 benches/logic_bench.py` (Icarus, the ideal analog path in `model/mocza_analog.sv`) and `signoff
sim signoff/mocza.toml logic_flow --corner tt`, 2026-12-21.

- **int2 in reset in the last fine integration.** The first run of the testbench counted 20 failures, one in the last
  fine integration (2048) of every conversion, where the control sets RST2 because the reset cycle follows; that
  decision is not used, so the testbench's rule was wrong. Fixed: the testbench requires int2 free in fine
  integrations 1 to N - 1.
- **A chop toggle that no check could see.** Each conversion at a chosen input starts from its own reset, so a control
  that toggled CHOP at the end of every conversion, whatever chop_en said, passed with 0 failures (a patched copy of
  `rtl/mocza_ctrl.sv`). Fixed: two unchopped conversions run back to back, and the same patch gives 2056 failures.

## Comparator and phase generator

Schematic benches of the comparator and clkgen unless an entry names another run.

- The clkgen bench took 53 s: `tran 1n` capped the step at 1 ns (45k points). Fixed with `tran 10n` (10 s).
- Early and late phases were too close: a kit `dlygate4sd3_1` gave 0.55 ns, and the STROBE lead 0.45 ns at tt.
  Replaced by a 65 kohm rhigh into 50 fF: 3.4 ns at tt, 2.0 ns at ff_hot.
- The non-overlap gap was 11.7 ns at ff_hot with rhigh l = 73.5 um (217 kohm). Lengthened to 92 um (270 kohm): 14.7,
  23.7 and 35.4 ns at ff_hot, tt and ss_cold.
- The comparator's null search stopped on "RHS invalid": `let` vectors are lost when each `tran` opens a new plot.
  Fixed by carrying the bounds in `set` variables.
- A systematic comparator offset of -0.48 mV with no mismatch: the NAND set-reset latch loaded the StrongARM nodes
  with state-dependent gate capacitance. Fixed with equal kit inverters on both latch nodes before a NOR latch
  (0.001 mV).
- decide_us failed in mismatch samples with offsets over 1 mV, because the overdrive was taken from zero. The bench
  now finds the trip point first and decides at +-1 mV from it.
- "Timestep too small" at IBIAS on a STROBE edge: the node was held only by gate capacitance. Fixed with the 20 fF
  wire load that the route from the bias block carries.
- Overload recovery was too slow at ss_cold with L = 8 um preamplifier loads (a 0.4 V step 1.2 us before STROBE).
  Fixed with L = 5 um loads (recovers within 1.0 us); the offset sigma rose from 1.11 to 1.24 mV.
- **Decisions flipped while the strobe was still high** (conv_decisions, W1). The StrongARM stayed regenerated and
  clocked through the PH1 edge, where the solver landed on its other state (decisions made by the step control,
  above). Fixed: the comparator is self-timed; once a latch node has fallen, a 135 kohm rhigh into 100 fF waits about
  10 ns at tt, then sets a NAND latch `done` that holds the latch's clock low for the rest of the strobe, so the latch
  is bistable for some 10 ns, well before the PH1 edge, and the NOR latch holds Q. The three-strobe deck at tt on
  int1's extraction that had taken +31.5 mV at the adder as 0 took all three strobes right.
- **Q flipped in one step with nothing driving it.** With the self-timed latch, a whole conversion at tt (+5 %, int1
  extracted) still took +31.5 mV as 0: after a right decision one 3.7 ns step in the non-overlap gap put Q at 0.03 V
  and q_b at 1.11 V. Cause: the step control admits a charge error of trtol x chgtol = 7 x 10 fC, and the NOR latch's
  outputs swing 72 fC. Fix: 200 fF on Q and q_b (240 fC a flip); the same deck held Q, and the CI run of 2026-12-21
  02:32 decided all 752 strobes right; but the done latch below flipped at 200 fF too, so charge alone is not the
  whole cure.
- **The done latch flipped in one step.** In the CI run of 2026-12-21 02:32 (int1 extracted), Q left its rail as
  STROBE fell after 3 strobes of the ff_hot conversions: in the ff_hot +5 % deck, rerun, done fell from 1.32 to 0.02 V
  in the 2.2 ns step after a CLK edge with nothing driving it; a delayed clear and 200 fF on done and done_b each
  still flipped it. Cause, on a rerun of the chained tt +5 % conversion's run 6 (commit 4ca3af7, cycles 97 to 103):
  one 1.445 ns step stepped over the end of the pulse source's 1 ns edge, a corner not given to the solver as a
  breakpoint, and in it the done latch flipped and restarted the StrongARM. Fix: CLK is a PWL source whose every edge
  corner is a breakpoint (`clock_pwl` in `benches/conv.py`), for about 2 % more iterations. conv9 (`signoff sim
  signoff/mocza.toml conv -j 9`, 2026-12-21 21:16 UTC, commit bb77819, int1 extracted): q_hold_errors 0 in all nine
  conversions.
- **A reset on the first fall locked in the common dip.** A first self-timed version reset the latch as soon as one
  node had fallen, so at small inputs, where both nodes dip together, the sense inverter that crossed first decided:
  comp_offset's 3 sigma grew from -4.43 .. 4.35 to -5.09 .. 5.07 mV (tt, 20 samples). Fixed by the wait above, which
  outlasts the regeneration (12 ns at 0.1 mV, ss_cold): -4.29 .. 4.02 mV.
- **"Timestep too small" as STROBE rose.** With the self-timed latch, 2 or 3 of the 20 comp_decide samples stopped
  within a few ns of a STROBE edge, and two whole conversions at tt stopped at a strobe (234.376 and 332.033 us).
  Cause, a reading not shown: the new gates' nodes hold a few fF, a swing of a few fC under the charge tolerance
  (1e-14 C), so a step crossed their edges unresolved; 1e-16 C ran all 20 samples. Fixed: the latch's logic nodes
  carry 10 fF of route each (12 fC a swing), and the bench's STROBE the 10 fF wire it has in the converter; all 20
  samples run at the kit's default tolerance.

## First integrator and bias

Schematic benches of int1 and the bias block unless an entry names another run.

- A PMOS-only pass switch could not pull the PMOS cascode gate down to its bias at ss_cold (8.4 us tail). Fixed with
  transmission gates on every cascode-bias switch.
- The 0.5 um common-mode capacitor switch had about 100 kohm at mid-rail at ss_cold, a slow pole-zero pair with 3.2 pF
  (7.2 us). Widened to 4 um (5.9 us).
- Mirror and replica devices with finger widths unlike their masters moved the half current by -20 % / +25 % over
  corners. Ratios now use equal finger widths, and the mirrors L = 8 um.
- The gain bench first referenced the summing node to VCM while VCM still recovered from the first cycle, giving gains
  near 40 dB. Each half is now referenced to its own level at the end of PH1, after a clearing cycle.
- Benches that opened in PH2 left the summing and gate nodes floating, and the operating point failed at ff_hot. All
  benches now open in PH1 with RST high.
- Holding the stored gate voltages through 1 Tohm let leakage move the ac operating point (21 dB instead of 55 dB of
  loop gain). They are held through 1 GH inductors in the loop bench, exact at DC and open at the loop frequencies.
- The two-node loop-gain method gave nonsense on the PH1 gate loops, whose gate and drain are tied through the switch.
  The bench closes those loops through 20 kohm and uses double injection.
- Larger cascodes made the bias lines dip 100 to 130 mV at each swap (7.1 us at ss_cold). Each gate pair now shares
  charge in the non-overlap gap.
- Small cascodes (2 um2) gave a residual offset sigma of 95 uV (ss_cold) and 160 uV (ff_hot). Larger ones (20 um2
  NMOS, 8 um2 PMOS) brought it to 40 and 54 uV, still over the 20 uV budget: Mn22 runs near triode in PH1, so Mn1's
  drain moves between the phases.
- **Mn22 in triode in PH1.** In PH1 Mn22 has only Vgs(Mn1) less Mn1's drain across it, 80 mV at ss_cold and 30 mV at
  ff_hot with Mn1 at L = 3 um, so Mn1's drain moved between the phases (103 mV at ff_hot) and, through Mn1's gds
  (gm/gds 17), every mismatch that moves the PH1 level became offset: 48 uV from 12 seeds of a nominal int1 deck
  (build/dev, not committed). Fix by sizes alone: Mn1 19 x 0.15 um at L = 5 um (gm/gds 74 at ss_cold), Mn22 three
  times as wide as Mn21, M1 at L = 4 um; int1's share of the offset row fell from 47 to 22.9 uV (ss_cold) and from 77
  to 43.8 uV (ff_hot) sigma (`doc/offset_listing.md`), settling at ss_cold rose from 6.8 to 7.6 us (limit 8). Not
  fixed: still over the 20 uV budget (pending row int1_offset_budget); these sizes stay off the main line (int1
  resized for its offset, then redrawn).
- **int1's share at ff_hot is half switches.** The same int1 deck at ff_hot over 12 seeds, with the kit's mismatch
  turned off (mm_ok = 0) on groups of devices: all drawn, 43.5 uV sigma (mean -51.5 uV); switches and capacitors
  matched, 20.8 uV; only XSw_gn matched (the NMOS switch that ties Mn1's gate to its drain in PH1), 24.4 uV (mean
  -2.6 uV). Cause: at 70 C the minimum switches (sigma(VTH) 28 mV at 0.15 x 0.13 um) leak and inject charge
  exponentially in their threshold, and the mean that follows XSw_gn's threshold points to its off-state current. Not
  fixed: XSw_gn's charge and off-state current are the next step for int1_offset_budget at ff_hot.

## Offset bench and the offset row

int1 is the schematic in the offset bench up to the CI run of 2026-12-20 21:00, its extraction from then on.

- **Three minutes an offset run.** The first bench (int1 schematic) integrated four cycles after two of clearing
  (124 us) and spent 20 s on its operating point (gmin stepping) and most of the rest at the CLK edges. Fix: the bench
  opens with a 2 us PH1, lets cycle 0 integrate uncounted and counts cycle 1 alone: 70 s at ss_cold and 51 to 57 s at
  ff_hot and tt; eight cycles of sample 16 read 272.3 .. 274.0 uV (ss_cold) and 295.0 .. 295.8 uV (ff_hot) against
  273.2 and 294.9 uV from the single cycle. reltol 3e-4 took a quarter less time but stopped ss_cold sample 2 on
  VREFP, so the deck keeps 1e-4 and misses the one-minute budget at ss_cold (pending row offset_runtime).
- **The first integration from the operating point is not a steady cycle.** Counting the PH2 that follows the
  operating point read 2.5 uV (ss_cold) and 5.8 uV (ff_hot) away from a cycle that follows a whole PH2: in the
  operating point the cascode bias lines have not been dipped by a swap. One uncounted cycle stays.
- **Unit capacitances that read zero.** `@c.xdac.xunit_p0.xcunit.c1[capacitance]` reads 0 before any analysis; the
  mismatch draw is there once the circuit is set up. Fixed: the bench reads the 128 units after its transient, which
  costs no extra operating point.
- **The DAC share with its sign reversed.** The DAC's SEL ports run SEL63 first, so the bench's 32 high lines select
  units 0 to 31, not 32 to 63, and the first share formula read -251.7 uV where the sample measured +267.7 uV. Fixed
  and checked on a throw-away DAC copy whose unit p0 (at VREFP) has 1 % more area (tt, no mismatch): dac_share_uv =
  -62.0 uV against the -62.5 uV that 1 % of a 100 fF unit at 0.4 V over 6.4 pF gives.
- **A bound that the fast corner missed.** The check that the unit capacitances were read at all first asked for 6 pF
  in all; cap_cmim's bcs corner gives 5.77 pF, and ff_hot sample 16 stopped with that error. The bound is 5 pF.
- **Stops on VREFP.** A variant that read V1 1 us into PH1 stopped at ss_cold sample 16 with "timestep too small" on
  node vrefp (24.58 us, 6.25e-19 s step), the bench at reltol 3e-4 at ss_cold sample 2 and the first bench at ss_cold
  sample 11, each in the DAC's rail switching as PH2 starts; the committed bench at reltol 1e-4 ran all 40. On int1's
  extraction of 679ac6b (make offset-listing, 2026-12-21) ss_cold sample 12 stopped the same way (11.81 us). Fixed
  later (stiff source nodes in the offset bench; a stop in clkgen's slow edge, named VREFP).
- **Offset row, attempt 1: small cascodes.** Mn21/Mn22 and Mp21/Mp22 at 2 um2: int1's share about 95 uV (ss_cold) and
  160 uV (ff_hot) sigma (First integrator and bias, above; int1 schematic).
- **Offset row, attempt 2: the first cut.** Cascodes of 20 um2 (NMOS) and 8 um2 (PMOS): 2 of 40 samples over 250 uV
  (sample 16, 265.4 uV at ss_cold and 308.9 uV at ff_hot) and ss_cold sample 11 stopped; the remainder after the DAC
  share had a sigma of 47 uV (ss_cold) and 77 uV (ff_hot). Offsets from the CI run of 2026-12-20 (int1 schematic), the
  remainder from a review that read each unit's capacitance in the same decks and seeds.
- **Offset row, attempt 3: Mn1 at moderate inversion.** The sizes above (int1 schematic): all 40 samples run, 2 of 40
  over 250 uV, sample 16 again (273.2 uV at ss_cold, 294.9 uV at ff_hot), whose DAC share alone is 251.7 uV; int1's
  share has a sigma of 22.9 uV (ss_cold) and 43.8 uV (ff_hot) (`doc/offset_listing.md`). Not fixed: sample 16 would
  need int1's share below -1.7 uV at both corners; what would move it is in the DAC (unit area or dynamic element
  matching), the lead's block.
- **An offset that only the extraction has.** In the CI run of 2026-12-20 21:00, the first in which the offset bench
  simulates int1's extraction, every sample read about -1.0 mV at ss_cold and -3.2 mV at ff_hot, where the schematic
  had read -230 .. 309 uV over the same seeds. Cause: the extraction coupled the halves' floating nodes unequally
  (gn_p to gp_n 13.2 fF but gn_n to gp_p 0.17 fF), where trunks stood side by side in name order; traced by balancing
  its wiring capacitors: in copies of that run's ff_hot sample 1 deck (build/dev, not committed) the extraction read
  -2754.9 uV, and with each of its 231 wiring capacitors raised to its mirror twin's value 161.9 uV. Fixed in the
  drawing (Layout of int1). The offset row stays open: one sample stopped on vrefp (doc/offset_listing.md).
- **The circuit fault went uncaught.** In the CI run of 2026-12-20 21:00, the cascode fault, a patch of int1's
  schematic, no longer failed int1_gain: that row now simulates int1's extraction, which the schematic does not draw.
  Fixed: the fault is aimed at int1's LVS, which the patched schematic fails against the drawing.
- **int1 resized for its offset, then redrawn.** Sizes that cut int1's residual offset on the schematic (Mn1 at L =
  5 um, Mn22 three times wider, M1 at L = 4 um; 22.9 uV at ss_cold and 43.8 uV at ff_hot, against 47 and 77 uV) were
  drawn again with Mn21 and Mn22 matched in pairs across the halves; DRC and LVS passed, but the extraction settled in
  8.09 us at ss_cold against 8 us, as the longer Mn1 row put 175 to 190 fF of wiring on each gate. Not kept: int1
  keeps its drawn sizes; the resized drawing stays off the main line.
- **Stiff source nodes in the offset bench.** Offset samples stopped with "timestep too small" on VREFP as the DAC's
  rails switched (Stops on VREFP, above): the bench fed each reference through 100 ohm into the rails' few tens of fF,
  and the input and clock likewise into gate and switch capacitance alone. Fixed as in the conversion deck: 1 nF at
  each reference pin, 1 pF of pad and ESD on the input pins, a buffer's 1 kohm and 50 fF on the clock (ss_cold,
  samples 1 and 2, int1 extracted as drawn before its halves matched: -954 and -850 uV, inside the -1206 .. -728 uV
  that the CI run of 2026-12-20 read on that drawing).
- **A stop in clkgen's slow edge, named VREFP (review W10).** ss_cold sample 6 stopped in the CI run of 2026-12-21
  02:32 (int1 extracted) with "timestep too small" on vrefp at 11.8133 us, and again when rerun. The stop fell 47.7 ns
  after CLK rose, as clkgen's slow PH2-to-PH1 edge crossed the threshold of the inverter it feeds, with the rails not
  switching (vrefp is the first node of ngspice's list that no source drives). Likely cause, read in ngspice 45 and
  not traced in the solver: the pivots picked at the first time point, a 1 ns step where conductances and C/h are of
  one size, are kept for the run. Fix: `tran 1p`, a 10 fs first step, where C/h dominates every node. With the DAC
  before its select inverters were removed (2026-12-21 17:52 to 18:27 UTC) all 40 samples ran, the other 39 moving by
  at most 0.36 uV; with the DAC of commit bb77819 all 40 ran, -158.6 .. 240.7 uV at ss_cold and -226.4 .. 245.2 uV at
  ff_hot (`signoff sim signoff/mocza.toml offset --corner ss_cold,ff_hot --samples 20 -j 2`, 2026-12-21 from 21:17
  UTC, int1 extracted): the row is met.
- **The offset figure is good to about half a microvolt.** Step-control changes alone (step limit 200 ns or 2 us,
  trtol 50, reltol 3e-5) moved ss_cold samples 1 and 2 by 0.1 to 1.2 uV (2026-12-21, int1 extracted), against the
  +-250 uV limit; a deck change counts as leaving the figures alone when they move by less than that.
- **Where an offset run's time goes (offset_runtime).** `rusage all` at pauses of one run (ss_cold sample 1,
  2026-12-21 16:33 UTC, int1 extracted): the operating point 18 s, each of the three CLK edges about 30 s. The
  operating point's direct solve does not converge in its 100 iterations (every OSDI transistor starts off at zero
  bias), so the bench goes to gmin stepping at once (`noopiter`: 1,028 iterations against 1,129 for the operating
  point of ss_cold sample 1, 2026-12-22 00:40 UTC, commit 21d5f3f's deck). trtol 50 moved sample 2 by 1.1 uV and a 2 us step limit sample 1 by up to
  1.2 uV, and vntol and gminfactor settings saved little; none was kept. Not fixed: an offset run took about 100 s of
  one core in the CI run of 2026-12-21 02:32 and 52 to 68 s of wall time at ff_hot on 2026-12-21 22:08, against the
  plan's 1 min and the review's 45 s.

## DAC and second integrator

Schematic benches of the DAC and int2.

- int2 as a plain inverter with six L = 8 um NMOS in series at the summing node: 1 nA of gate leakage at ff_hot gave a
  54.5 mV common-mode error. Fixed by setting the current with triode devices away from the summing node (23 pA).
- int2 with a four-device stack drew 0.44 uA at tt with its bias sink, over the 0.4 uA budget. Fixed with a lower
  current degenerated inverter (0.37 uA).
- int2's common-mode capacitors at 2 Cm = Ci2 pulled the held output halfway to the trip level at each PH2 start.
  Fixed by halving Cm; the output settles within 5 us of PH2.
- The DAC's operating point failed when a deck started with all phases low, because ADDx and the bottom plates float.
  Benches start in PH1.
- A 20 ns transient step tripled the time points of the DAC benches. Fixed with a 500 ns maximum step.
- Integrating a saved meter current afterwards was up to 1 fC off, 3 % of the half unit. The charge bench integrates
  in the circuit, with a current-controlled source into 1 pF.
- A 1 Gohm DC path let 80 pA of gate leakage move int2's ac operating point by 80 mV. Fixed with 100 Mohm.
- Shared reference rails left floating in PH1 stalled about a threshold short of inputs near 0.2 V or 1.0 V and kept
  drawing current from the sampling units (about 2 ppm). A small switch a rail now ties it to the half's input in PH1.
- The switch_settle bench selected every unit, so the second rail of each half was never exercised. It now selects odd
  units, then even units.

## Layout of int1

- **Every port shorted to the substrate.** The first drawing extracted as one net: the kit's PMOS PCell draws each
  source and drain Metal1 strip as several overlapping rectangles, which the script took for strips of their own, so
  the Metal2 stubs of sources and drains overlapped. Fixed: each layer of a PCell is merged before its strips, fingers
  and diffusion are read.
- **Off-grid vias.** Vias centred on the kit cells' pins (0.4675 um) broke the 5 nm grid and the Via1 and Via2 widths
  (44 off-grid shapes, 3 V1.a and V2.a errors). Fixed: every centre is snapped to the grid.
- **TopMetal1 too near the top plates.** The first TopMetal1 line above each capacitor array was 1.28 um from the top
  plates of the last row (TM1.b, 26 errors). Fixed: the lines start 1.8 um above the array.
- **Output coupled onto the floating gates.** The first LVS-clean extraction gave 55.2 dB of gain at tt against
  70.3 dB on the schematic (2026-12-20). Cause: while int1 integrates, the gates of Mp1 and Mn1 float on Cc, so
  output-to-gate capacitance acts as a Miller capacitance (1 fF costs about 5 dB), and the extraction held 1.67 fF
  from OUTP and 1.08 fF from cmp to gp_p, where the gates' TopMetal2 lines crossed the bottom-plate rims of Ci and
  Ccm. Fixed: each Cc fills two mirrored columns of its own, fenced by dummies, and tracks and trunks are grouped by
  how their nets move (floating, quiet, switching) with a free track between groups: output-to-gate couplings 0.06 to
  0.21 fF, gain 67.2 dB at tt.
- **Wiring that slowed the settling.** With the trunks at the far right of the arrays every track ran about 250 um,
  and the extraction settled in 9.0 us (tt), 8.03 us (ss_cold) and 9.13 us (ff_hot) against 8 us (`signoff sim
  signoff/mocza.toml int1_settle --corner C`, 2026-12-20): the cascode bias lines dipped at each swap under 240 fF of
  wiring on each cascode gate line, and the summing nodes carried 1.2 pF each. Fixed: trunks left of the rows,
  bottom-plate lines in the gaps between rows, every dummy shorted on its own half's summing node, and a free track
  between any two tracks: settling 6.14 us (tt), 7.80 us (ss_cold) and 5.37 us (ff_hot).
- **The halves' floating nets drawn unlike.** The trunks and tracks stood in name order, so each floating net had a
  neighbour of the other half that its twin lacked (an offset that only the extraction has). Fixed: each net's two
  halves run side by side between two VSS shields in the same order in every channel, and every interleaved row is its
  own mirror image; largest cross-half difference left 1.3 fF. DRC and LVS clean, int1_gain 68.7 / 68.7 / 69.4 dB at
  tt / ss_cold / ff_hot (`signoff run -j 2 signoff/int1.toml`, 2026-12-21); on the extraction int1_settle 6.38 / 7.88
  / 4.96 us (`signoff sim signoff/mocza.toml BENCH --corner tt,ss_cold,ff_hot`, 2026-12-21); 39 of 40 offset samples
  within +-250 uV, int1's share 36.9 uV (ss_cold) and 68.6 uV (ff_hot) sigma (`make offset-listing OFFSET_JOBS=2`,
  2026-12-21, doc/offset_listing.md).
- **Gates of the two halves side by side.** The twin gate trunks and tracks stood 1.2 um apart over their whole length
  (gn_p to gn_n 40 fF in the resized drawing), which the differential settling sees twice. Fixed: each gate stands
  between two VSS shields two free tracks away, its twin beyond the next shield, and the cascodes match in pairs
  across the halves: gn_p to gn_n 3 fF. DRC and LVS clean, int1_gain 68.8 / 69.1 / 69.6 dB at tt / ss_cold / ff_hot
  (`signoff run -j 2 signoff/int1.toml`, 2026-12-21); on the extraction int1_settle 6.30 / 7.77 / 4.89 us (`signoff
  sim signoff/mocza.toml BENCH --corner tt,ss_cold,ff_hot -j 2`, 2026-12-21). Offset: every measured sample within
  +-250 uV, int1's share 46.0 uV (ss_cold, 19 samples; sample 12 stopped on vrefp) and 72.5 uV (ff_hot) sigma
  (doc/offset_listing.md).
- **The resized int1 in the symmetric drawing settles too slowly.** With the sizes that cut int1's offset on the
  schematic (spice/int1.spice of bd7910a; 7.59 us at ss_cold on the schematic), the extraction settled in 8.26 us at
  ss_cold with every floating net shielded, and in 8.19 us with the drawing of 679ac6b, against 8 us (`signoff sim
  signoff/mocza.toml int1_settle --corner ss_cold -j 1` in a work tree with that schematic, not committed,
  2026-12-21). Cause, in copies of the 8.26 us deck (build/dev) without the wiring capacitors of one group of nets:
  all of them 7.47 us, the gates gn and gp 7.94 us, each other group 8.08 us or more: the gates' wiring sets it, and
  even none of it leaves 7.94 us. Not fixed: the resized sizes stay off the branch.

## Real-number model and its parameters

These were met while building `model/` (`mocza_analog.sv`, `params.py`, `run_model.py`) and the model benches, on
2026-12-21, at tt through `signoff sim signoff/mocza.toml model_inl|model_noise --corner tt`, or with the same decks
rerun in a bench folder.

- **A record kept as a 2048-bit vector.** The top first stored each fine bit into a 2048-bit vector and wrote it at
  the end of the conversion; in Icarus a write into that vector cost about 0.4 s of a 1.2 s chopped pair. Fixed: the
  top writes each bit to the record file as it is taken.
- **Unit sums redone every cycle.** The model summed C x rail over the 128 units in each integration. Fixed: it keeps
  the sums of the last two select words, which are all that the fine cycles use (143 of about 37,000 integrations miss
  them in a nine-pair sweep). A chopped pair of 2048 fine cycles still takes 0.6 to 0.8 s of one core, following the
  select lines' toggling; not traced further.
- **A `dc` sweep with expressions.** `dc Vcomp_p {vdd/2 - 20m} ...` in the control section stopped ngspice with "Bad
  syntax". Fixed: the sweep limits are written as numbers from the corner's supply.
- **A comparator sweep that cost 27 s.** The offset's DC sweep of ±20 mV in 0.05 mV steps evaluated the DAC's 860
  devices at each of 801 points (27 s of the deck's 30 s). Fixed: the preamplifier is linear within ±1 mV of its
  crossing (gain 31), so ±8 mV in 1 mV steps with linear interpolation finds the same crossing (sample 1 of tt:
  -0.4549 mV both ways) in 17 points.
- **int1's gain stair at a 20 ns step.** Ten integrations with a 20 ns step limit took 68 s (5,131 accepted points).
  Fixed: five integrations (two past the reach, three across it) with a 500 ns limit, 23 s at the same load. In sample
  1 the halves' settling read 3.86 and 5.10 us with a 100 ns limit and 4.41 and 4.78 us with 500 ns: the unsettled
  share at the strobe moves between 2e-6 and 8e-7, which no conversion figure of the model sees.
- **Node noise is not sampled charge.** The first noise estimate integrated .noise at the halves' shared input lines
  and read 217 uVrms differential, the kT/C of those lines' 100 fF, not a charge that an integration keeps. Fixed:
  noiseless observers in the bench form what is frozen, each summing node's charge as PH1E opens, over Cs, and int1's
  auto-zero level on Cc times the integration's noise gain.
- **The comparator's input-referred noise over 10 GHz.** `inoise_total` up to 10 GHz read 21 mV, the preamplifier's
  output noise divided by a gain that falls with frequency. Fixed: the comparator's noise is its output noise over its
  DC gain (4.17 mV / 30.7 = 136 uVrms at tt).
- **A unit 10 % large is below the INL row.** The first planted fault drew unit 32 of the P half with an 8.51 um side
  (10 % more capacitance); in two samples of `model_inl` at tt on the patched copy the INL rose from 16.9 .. 31.4 ppm
  to 317 .. 330 ppm, under the 400 ppm row. Cause: the charge balance of an exact converter with that unit, over 770
  inputs, gives at most 360 ppm for any unit, so no sweep can make that slip fail the row (the 100 ppm stretch row
  sees it). Fixed: the planted fault is the half unit drawn at a whole unit's 8.11 um side, a one-line slip that the
  inl row fails at 2229 .. 2270 ppm (two samples, tt, worst point at +0.64 V).
- **Noise row, attempt 1: over the limit on int1's auto-zero noise.** `model_noise` at tt (2026-12-21) gives
  3.852 uVrms at 27 C and 4.130 uVrms at 70 C against 3 uVrms (128 seeded conversions of 2048 cycles at 0.10625 V).
  Cause: .noise of the blocks held in PH1 puts 158 uVrms at the differential input per integration at 27 C, 140 uVrms
  of it from int1 (its auto-zero level on Cc, 47 uVrms differential, times the integration's noise gain of 2.1, taken
  twice), where the plan's budget gave int1 80 uVrms; the DAC's kT/C is not the cause. Not fixed: the row stays
  pending with this figure.
- **Model benches over their run time (review W9).** In the CI run of 2026-12-21 02:32 model_inl took
  14.9 core-minutes for 20 samples and model_noise 3.9, and the inl fault reruns model_inl: about 34 against the
  architecture's 10. Cause (sample 1 at tt, each deck rerun by hand on one core, 2026-12-21 15:58 to 16:40): a sample
  parses the whole converter and solves its operating point by gmin stepping (8.8 s), then runs int1's stair (31 s)
  and Icarus (12.2 s for 17 chopped pairs, 55 % of it in the control's thermometer function, not the model's to
  change); the noise deck spent 40 of its 45 s on operating points. Fix, every figure kept: model_inl converts one
  point of each mirrored pair (11 chopped pairs for 17 points), and the noise deck starts from the sample deck's
  solution (`.nodeset`). Side by side from copies of b07c1fd and 9efb212 (tt, `-j 1`, this machine with 7 to 9 other
  runs): model_inl 20.2 and 18.4 core-minutes, again 21.7 and 20.6, model_noise 3.36 and 2.66, every inl_ppm and
  noise_uvrms the same; with the fault's rerun 43.7 against 39.4 core-minutes, against 10. Not fixed: the parse and
  operating point, 13 to 14 s a run, stay (pending model_runtime). The planted half-unit fault reads 2,229.4 and
  4,109.3 ppm in samples 1 and 2 with both codes (2026-12-21 17:16 and 17:20); the 2,270 ppm above came from an
  earlier state.

## Datasheet plots

- **int1's gain stair is good to about 0.5 dB mid-range.** `int1_stair` steps int1's output by 0.2 V differential,
  about 60 uV at the summing nodes near mid-range. The ss_cold deck of `signoff sim signoff/mocza.toml int1_stair
  --corner ss_cold` (2026-12-21, int1 extracted), rerun with reltol 1e-5 and a 100 ns step limit in place of 1e-4 and
  500 ns, read 70.05 .. 70.52 dB at the three mid-range points where the run read 70.37 .. 70.61 dB; points beyond
  +-250 mV moved by 0.25 dB or less. Fixed in the datasheet: it quotes 68 dB or more within +-400 mV, which holds
  under both settings. The middle step's settling moved from 6.46 us to 7.01 us: the model's settle_error follows the
  step limit.
