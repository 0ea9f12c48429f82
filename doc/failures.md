# Design failures

Each entry is a failure met while building Mocza, its cause and its fix, with the run that showed it: a bench or
deck run once at the corner it gives (`signoff sim signoff/mocza.toml BENCH --corner C`, a deck cut down to a few
cycles of the conversion, or a CI run's deck rerun by hand), or a CI run, which the entry names. Entries up to the
drawing of int1 come from the transistor schematics. From then on every bench of mocza.toml simulates int1's
extraction (the entries under "Layout of int1", the conversion and offset entries of 2026-12-20 and 2026-12-21, and
the comparator entries that read a whole conversion); the entries under "Real-number model" come from the model, its
parameters simulated with int1 extracted; the other blocks stay schematics throughout.

## Converter and control

- **Internal nets that shadowed ports.** The first integration of the six blocks drew 560 uA and PH1 never rose.
  ngspice folds node names to lower case, so a block's local buffer output `ph1` was its own input port `PH1`: a
  kit buffer with its output on its input latched the phase line and fought the phase generator (the same in dac,
  int1 and int2, for every phase, SEL bit, HS, HI, CHOP and RST). Fixed by naming local copies `*_buf`; the
  supply current fell to 3 uA.
- **The Icarus shim of ngspice 45 hangs on wide ports.** With the control's 79 outputs in one vector, ngspice spun
  forever as soon as 16 or more outputs changed at once. The shim reads each port as one 32-bit word and shifts a
  32-bit mask by the port width, so a change above bit 14 of a 79-bit port never clears. Fixed by packing the
  outputs into ports of at most 32 bits (`sel_high`, `sel_low`, `record`), in the order the node list gives.
- **An unknown on an output vector at time zero.** Before its reset, the control drove X on its outputs and ngspice
  stopped advancing. The conversion deck holds the logic's reset low from time zero, so every register is reset
  before the first edge.
- **State registers on the edge that ends PH2.** Clocking the control on the rising CLK edge moved SEL and HI while
  PH2 could still be closing, a disturbance at the end of an integration (second review, case 1). A first fix took
  the rising edge of PH2, which left the select lines settling 3 ns into the integration. The registers now take the
  falling edge of PH1, half a cycle after the strobe: Q is held by the comparator's set-reset latch, the sampling
  switches are open, and SEL, HS and HI settle in the non-overlap gap before PH2 closes the reference switches.
- **Registered thermometer code.** Registering all 64 select lines made the control 878 cells (1.67 uW bound).
  Registering the 7-bit unit count and decoding it combinationally gave 368 cells (0.75 uW); a decoder glitch at the
  start of PH2 moves no charge that the end of the integration keeps.
- **Conversions that stop.** In the CI runs of 2026-12-20 (first cut), 7 of the 9 conversions stopped with
  "timestep too small" after 19 to 77 cycles, and both conversions at +-0.79 V after 61 and 113 cycles. The stops
  were traced on decks of 12.6 cycles cut from the conversion deck (schematic, tt, ss_cold and ff_hot, +5 % of full
  scale, 2026-12-20), and in a deck of clkgen alone:
  - Gear-2 at reltol 1e-3 stopped clkgen alone at the first CLK edge once its skew stages were kit delay gates, at
    every charge tolerance from 1e-13 to 1e-15, with rshunt, with gmin from 1e-12 to 1e-9 and with any iteration
    limit; trapezoidal integration ran the same deck through. Backward Euler ran it through at three times the points.
  - Trapezoidal integration stopped the converter at ss_cold instead. The saved waveforms of a stopping run show why:
    the outputs of the phase buffers (ph2_b, gap_b) swung +-14 mV from one time point to the next while the circuit was
    at rest, the undamped ringing of the trapezoidal rule on nodes whose time constant is far below the step, and a
    kit NOR node stood at 1.28 V on a 1.08 V supply. Newton then failed at VREFP, VINP or an unnamed node as the DAC's
    switches closed, at any step down to 1e-18 s.
  - Fixed in the deck: trapezoidal integration damped toward backward Euler (xmu 0.25) and steps of at most 200 ns,
    so no step spans many of the buffers' time constants, with the bench clock's edges at 1 ns as a clock source's.
    The ss_cold deck that had stopped at 146 us then ran its 12.6 cycles with every decision right. In the CI run of
    2026-12-20 21:00 (int1 extracted), 6 of the 9 whole conversions still stopped, after 7 to 94 cycles, at or shortly
    after a clock edge ("cause unrecorded"): the deck fix lowered the rate of stops, it did not remove their cause.
    Open (pending conv_error). Damping alone
    (xmu 0.4, 0.25 or 0.1), a 50 ns maximum step alone and 1 ns clock edges alone each left a stop at tt or ss_cold,
    as did weaker DAC phase buffers and hysteresis on clkgen's slow edges.
- **Decisions made by the step control (second review, W1 and W2).** The StrongARM's latch nodes were a few fF, so
  their charge swing stayed under ngspice's charge tolerance and single steps of 1 to 10 ns spanned the strobe, the
  regeneration and the set-reset latch's gating; the latch's reset then left Q at mid-supply for a whole phase. The
  latch nodes now carry 100 fF of cap_cmim each (decision in 8 ns at 1 mV and 12 ns at 0.1 mV, ss_cold), and Q comes
  from a NOR latch set or cleared only by the latch node that falls, with 50 fF on each of its outputs. In the 12.6
  cycle decks (tt and ff_hot at the CI settings, ss_cold with the deck fix above) every strobe over 2 mV at the adder
  was decided right, down to 2.3 mV. In the three whole conversions of the CI run of 2026-12-20 21:00, 1 or 2 strobes
  each (4.2 to 27.7 mV at the adder) were still taken with the wrong sign, and Q still changed between strobes after
  2 to 7 of 138 strobes. Traced on a deck of the first three cycles with int1's extraction (tt, 2026-12-20): the
  latch resolved the third strobe right in 3 ns (latch_p 0 V, latch_n 1.2 V) and then flipped at 25 ns, with STROBE
  still high and 0.41 V between the preamplifier outputs, in the step that crosses the PH1 edge; the NOR latch
  followed. That is the review's trial (a decision that resolved right and then flipped across the PH1 edge): a node
  that does not move sets no limit on the step, and Newton's solution of the large step across the PH1 edge lands on
  the latch's other state. The decision has to be out of the solver's reach before that edge, for example a
  StrongARM reset a few ns after it has decided, so that it is no longer bistable when PH1 rises, or a deck whose steps
  are bounded across the phase edges. Open (pending conv_decisions, conv_q_hold).
- **Q taken as the latch resets.** With the control taking Q as PH1 falls, one 12.6-cycle deck at ff_hot took a right
  decision as 0: Q fell as the StrongARM reset, 4 ns before the control's edge. The control takes Q as PH1 rises
  again, one gap after the strobe, far from the reset.
- **A kit flip-flop in the comparator.** A first fix held Q in a kit D flip-flop clocked by PH1. In the converter Q
  followed D while the clock was high: one 0.7 ns step across the flip-flop's 3 ns clock edge opened its master and
  kept its slave open (trapezoidal, charge tolerance 1e-15), and the master-slave race inside the cell was never
  simulated. No kit storage cell stays in the conversion's path; the NOR latch above needs no clock.
- **XSPICE's truncation tolerance.** ngspice lowers trtol from 7 to 1 for the whole circuit when any XSPICE device is
  present ("Reducing trtol to 1 for xspice 'A' devices"), so `.options trtol` had no effect and the step grew by
  only 1.2 a point after each edge. The conversion's devices of that kind are the bridges and the logic, which hold
  no analog state; `set xtrtol=7` keeps ngspice's default and halves the time points (a 4-cycle deck: 1,087 to 516
  accepted points, 132 to 80 s).
- **Conversion run time.** The first whole-converter deck took 73 s of one core a clock cycle (1,430 transistors,
  about 10 us a PSP evaluation, 1,800 time points and 6,400 Newton iterations a cycle, clustered in the 60 ns after
  each CLK edge). Three causes were found and fixed: the node-name fault above; the DAC's 6-transistor units (now 4,
  on shared reference rails); and the adder's floating ADDP and ADDN, which touch only the kit capacitors' internal
  55 mohm nodes and made KLU's Newton take 15 to 40 iterations a point (their wire loads now go to VCM). A DAC cycle
  fell from 182 s to 4 s on its own.
- **Coarse decisions that changed with the simulator's settings.** With a charge tolerance of 1e-12 or more, with
  trapezoidal integration, and later with the truncation tolerance restored (below), the same conversion gave
  k = 20, 27 or 36 instead of 33 at +5 % of full scale. Traced on the waveforms of ten cycles: Q fell at the end of
  PH1 although the comparator had decided right. The StrongARM's reset pulls its low node up and dips the high one
  (charge sharing with the pair's drains); the set-reset latch's gating by strobe_b was only one inverter (30 ps)
  ahead of that reset, and a 0.4 ns time step resolved both at once and cleared Q. The reset now follows STROBE
  through two kit delay gates (1.1 ns at tt), and the same ten cycles give the SAR sequence 32, 48, 40, 36, 34, 33
  (k = 33) under gear with KLU at both truncation tolerances. A first version of the delay, 65 kohm rhigh into
  50 fF, stopped 2 of the 20 comp_decide mismatch samples with "timestep too small" as STROBE rose; the delay gates
  run all 20 (comp_offset 3 sigma -4.30 .. 4.15 mV at tt). The decks at +5 % of full scale then gave k = 33 under
  gear with KLU at trtol 7 and 3, and without the charge tolerance; loosening abstol to 1e-10 or vntol to 1e-5 gave
  k = 32, and ngspice's own sparse solver gave 36 or 32. With the sparse solver Q stepped to 1 for a moment as CLK
  fell, and once flipped within 0.1 ns of a decision on 14 mV at the comparator: not a circuit behaviour, and not
  seen with KLU, which the conversion uses. The tolerances of the conversion deck stay as they are.
- **The control read Q as the comparator reset.** The registers took Q at the falling edge of PH1, the edge at
  which STROBE falls and the comparator starts its reset, so any disturbance of Q at that edge became a decision.
  The control now takes Q into a register as PH1 rises, one non-overlap gap after the strobe and half a cycle before
  the reset; the state still moves as PH1 falls.
- **The comparator's output latch cleared at reset.** In the converter, Q fell when STROBE fell: the high latch node
  dips while its precharge shares charge with the input pair's drains. Set and clear were gated by the strobe, one
  inverter ahead of the reset; that margin proved too small (above).

- **The conversion started with the comparator's latches in their metastable middle.** The +60 % deck at tt stopped
  with "timestep too small" at 9.772 us, 6 ns after the first CLK edge, as Q fell from 0.63 to 0.48 V in one step.
  Read with every node saved: the operating point had put Q and q_b both at 0.594 V and the StrongARM's nodes level,
  the exact middle of two symmetric latches, which no real circuit holds; the first steps then resolved them at
  random. The deck now gives the latches a decided power-on state (`.ic`: Q low, latch_n low), and the same deck runs
  past the first strobe with Q at the rails.

- **A stiff input node.** The -70 % deck at tt stopped at 146.49 us, 6 ns after a falling CLK edge, with "trouble
  with node vinp": the sensor's 1 kohm met only the switches' few tens of fF, a time constant of tens of ps, as the
  sampling switches opened. With the input pins' 1 pF of pad and ESD in the deck the same conversion runs past that
  edge. The same kind of node stopped earlier decks (IBIAS, STROBE in comp_decide, above).

- **Stops in the CI run of 2026-12-21 02:32.** Eight of nine conversions stopped with "timestep too small" (KLU names
  no node), at 0.15 to 2.68 ms, each within tens of ns of a CLK edge, after the stiff nodes and the metastable start
  above were fixed. The ss_cold +60 % deck stops at 146.526 us again when rerun, so the stop is the deck's and not the
  machine's. A comb of breakpoints after every CLK edge (0.5 to 64 ns, 14 a edge) made the same deck stop earlier, at
  136.764 us, 45 ns after a rising edge: bounding the steps there is not the cure. To read a trouble node, the same
  deck was run without KLU, and with reltol 1e-4: both stopped at the operating point of t = 0 ("Transient op
  failed"), which the comparator's `.ic` power-on state enters; with KLU and reltol 1e-3 it solves. Read with every
  node saved from 146.3 us: the last accepted step (9.4 ns, to 146.526 us) took clkgen's ph1_off from 0 to 0.22 V 42
  ns after CLK fell, 30 ns after PH1 had fallen and the start of PH2's rise (ph1_off opens PH2's gate), and no node
  had moved far in the steps before; the only node off the rails was the stack node inside the comparator's done_b
  gate, at -0.24 V since done last fell. Open (W3).
- **The stops, read at the solver (2026-12-21, W3 still open).** Every run below is a deck of the CI run of 2026-12-21
  02:32 (int1 extracted, the other blocks schematics), rerun by hand. The ss_cold +60 % deck stops at 146.526 us in
  3.3 min of one core, every time, and served as the test case.
  - Ruled out: a NaN (`set ngdebug` names one only at the t = 0 operating point, which gmin stepping solves, none at
    the stop); the iteration limit (itl4 3 or 100 give the same time points: ngspice 45's Newton loop raises any limit
    below 100 to 100, so the stop's 1,212 iterations are twelve attempts of 101, from 9.4 ns down to 2e-18 s); pivtol
    1e-8; the kit capacitor's 55 mohm series resistor (taken out of cap_cmim: same stop).
  - Moved, not removed: trapezoidal xmu 0.5 (244.18 us), gear-2 (175.80 us), xtrtol 1 (97.70 us), rshunt 1e12 (146.484
    us), pivrel 0.1 (this deck past its stop; ss_cold +5 % to 410.20 us, ff_hot +60 % to 1064.47 us), 10 aF of cshunt
    on every node (this deck through, 12.2 ppm; tt -70 % to 78.14 us, ss_cold +5 % to 214.88 us), the control's output
    delay at 3 ns (302.78 us), the input bridge's fall delay at 2 ns (371.14 us), plain resistors for the rhigh of
    clkgen and the comparator (ss_cold +5 % to 156.29 us). The control's output delay with the bridge's fall delay at
    2 ns ran this deck through (4.6 ppm, 0 wrong decisions, Q held). None was kept: each went through on one deck
    only, and neighbouring settings or other decks stopped.
  - Not the co-simulation: with the control's outputs as recorded in the tt +5 % and ss_cold +60 % conversions (held
    after their last change) driven as PWL sources with 2 ns edges, no XSPICE at all, five of seven decks stopped: tt
    +5 % at 185.58 us, ss_cold +5 % at 537.15 us and ff_hot +5 % at 976.56 us with "trouble with node vrefp", tt +60 %
    at 1171.89 us on xdut.addp, ff_hot +60 % at 195.32 us on xdut.xbias.su_a; the other two were ended by hand after
    about 20 min. With the co-simulation ngspice names no node; played back from a file through the bridges, two decks
    ran past their stops (to 150 us and 0.93 ms).
  - Not the linear solver alone: ngspice's sparse solver ran the tt +5 % deck without XSPICE past KLU's stop to 400
    us, but with XSPICE its operating point fails, with `uic` from zero its first time point, and started from KLU's
    solution at 1 ns (`wrnodev`, then `uic`) it stopped three of eight CI decks within 0.56 ms (ff_hot +60 % at 97.66
    us on xdut.xbias.vn, ss_cold -70 % at 517.62 us on vrefp, ss_cold +5 % at 556.68 us).
  - Where: each stop, today's and the CI run's, falls within 45 ns after a CLK edge, most where clkgen's slow edge
    crosses its inverter and the next phase rises (PH2 closing the DAC's reference switches, or PH1 the sampling
    switches); about one stop in every 0.1 to 2 ms of conversion, at every corner. In both traced stops (ss_cold +60 %
    with XSPICE, tt +5 % without) the last accepted step, 9.4 and 4.9 ns long, ended as ph1_off began to rise, an edge
    the circuit makes itself and so without a breakpoint, and the attempts that follow fail at every size.
  - Likely cause, read in ngspice 45's Newton loop and KLU interface, not shown: the loop keeps the solver's pivot
    order from the first time point and reorders only when a factorization reports a singular matrix (for KLU an
    exactly zero pivot), for the sparse solver as for KLU. At 2e-18 s every node is held by its capacitance and Newton
    with exact solves converges in a few iterations; 101 iterations without convergence there, and a named node that
    is the first free node of the list (vrefp comes after vdd and vrefp_source) or a floating one, point to solves
    made inaccurate by stale pivots after the matrix changed. ngspice offers no setting that refreshes the pivots.
  - Cut-down decks (tt +5 %, no XSPICE, left-out blocks replaced by their loads and bias sinks, their nodes held at
    VCM through 100 kohm): clkgen, DAC and bias alone ran the whole 2.7 ms through (27.7 min), and so did the deck
    without the comparator and int2 (40 min); without only the comparator it stopped at 2597.69 us, 33 ns after a CLK
    edge, on vrefp. One run each: the comparator is not needed for a stop.
  - Next: cut-down decks between those, run long enough to count stops, and phase edges that reach the solver as
    breakpoints. Open (W3).

- **Stops answered by restarts (W8, 2026-12-21).** A stop is the solver's state, not the circuit's: a fresh ngspice
  run from a checkpoint before it gets through. `conv` now runs a conversion as a chain of runs of at most 16 cycles,
  with a checkpoint 2 us into every PH1 written from each run's saved node voltages, and restarts a stop from the
  newest checkpoint before it, going one further back when the same stop comes again (`benches/conv.py`). conv9
  (`signoff sim signoff/mocza.toml conv -j 9`, 2026-12-21 21:16 UTC, commit bb77819, int1 extracted): all nine
  conversions finished, with 13 stops and 15 restarts among them (ss_cold +60 % 5 stops, tt +5 % 4, one of which came
  again 1.3 ns later and passed from one checkpoint further back), every figure of the conversion rows met.
  A stop still costs: the runs that stopped took 15,000 to 20,000 Newton iterations more than the same span without
  a stop (tt +5 %), the storm of failed attempts before the stop. Three stop times came in two conversions each, of
  other corners and inputs (566.4 us: tt +5 % and ss_cold -70 %; 1230.5 us: tt +5 % and ff_hot +60 %; 1621.1 us:
  ss_cold +5 % and +60 %), the first pair in runs from the same checkpoint, the others in runs from checkpoints 54
  and 48, 80 and 67; not traced further.
- **A restart's control outputs reached the nodes wrong.** In the first chained deck (tt +5 %, a restart at
  checkpoint 2, 41.06 us), the control's outputs after the replay read 0 where the checkpoint had RST1 and RST2 high,
  and the wrapper took its pins 8 ps into the run. Two causes, fixed together: d_cosim first runs Icarus at the first
  accepted time point, here 1.0003 ns, after the wrapper's time-zero outputs were due ("output scheduled with
  impossible delay"); and `parameter realtime SETTLE = 10ns` elaborated to 0 in Icarus 13. A restart now starts with
  a print step of 1 ns (first step 0.1 ns, within the control's 1 ns delay), and the settling wait is an integer in
  picoseconds. Every restart since has passed the check against its checkpoint.
- **Conversion run time (W9, 2026-12-21).** One fine cycle from a checkpoint (tt +5 %, checkpoint 11, int1
  extracted) took 261 accepted and 70 rejected points and 1,801 Newton iterations, at 19.5 ms an iteration on this
  machine. Runs from the same checkpoint to 17 end times placed them: 414 iterations in the first 10 ns after CLK
  falls and 417 after it rises (the phase gates, the strobe, the control's select lines), 136 and 217 in the 30 to
  50 ns after each edge (the slow edge and the next phase closing the DAC's switches), 244 in the flat 5.7 us of PH1
  and 96 in the 8.7 us of PH2, where the 200 ns step limit set 43 points. Kept: steps of at most 1 us (1,592
  iterations for the same cycle) and the N half's units driven by the select lines without a second inverter a bit
  (device evaluation 12 % shorter); together, six cycles from time zero took 8,568 iterations and 125 s of device
  evaluation against 10,611 and 190 s, and their adder inputs at the strobes stayed within 30 uV of a run at chgtol
  1e-15 and trtol 1, as the 200 ns deck's did. Not kept: a comb of breakpoints every 5 ns through the slow edges
  (2,017 iterations for the cycle) and `newtrunc` (no change).
- **An unbroken run stopped where the chain had not.** ff_hot -70 % ran through as a chain of 16-cycle runs in conv9,
  but as one run to the end (`CONV_SEGMENT=1000`, 2026-12-21 22:08 UTC, commit bb77819) it stopped at 1738.289 us
  and passed by one restart; its record agreed with the chain's by `benches/same_record.py` (the same 138
  decisions and estimate, adder inputs within 42.8 uV). A stop belongs to a run's history, so the review's "a
  conversion that runs through" is the CI chain's, against which the forced restarts are judged (`make
  conv-restarts`).
- **A restart at every checkpoint moves the integrators (open).** `make conv-restarts`' forced run (ff_hot -70 %,
  a restart at each of 138 checkpoints, 2026-12-21 22:08 UTC, commit bb77819, int1 extracted) made all 138 decisions
  of the CI chain and the same estimate, but its adder inputs drifted away steadily from the first fine cycle, to
  598.5 uV at the last strobes (median 263 uV), against R17's 50 uV. Rerun at one checkpoint (2026-12-22 00:02 UTC:
  the forced run's deck from checkpoint 30 run on through checkpoint 31 to 32, against its restart at 31): after one
  cycle the restart left int1's output 3.2 uV and int2's 2.6 uV off (differential); with a 10 ps first step in place
  of 0.1 ns, 4.4 and 5.1 uV the other way. So the difference is the step control's error in the steps after a
  restart, not a state lost in the checkpoint (checkpoint 31 itself matched the run through it exactly), and a
  forced run repeats it the same way at every checkpoint, so it adds up instead of averaging out. The CI chain has
  eight planned restarts and its stops' restarts; against the same conversion broken only by its one stop it stayed
  within 42.8 uV. A probe for the next try (2026-12-22 00:20 UTC, the same decks): the run through checkpoint 31
  with one more breakpoint moved int1 by 0.24 uV, while a restart 6 us into the same PH1 in place of 2 us left int1
  0.87 uV and int2 0.39 uV off after the cycle, a quarter of the 2 us restart's, and with a 10 ps first step -0.14
  and -0.89 uV, so there the sign no longer follows the first step; a restart with `uic` in place of the held
  operating point left int1 568 uV off. Not fixed: a checkpoint later in PH1 is the next try, judged again by `make
  conv-restarts`; 138 restarts at up to 0.9 uV could still add up past 50 uV.
- **The ends of the range (open).** `make conv-ends` (2026-12-21 22:08 UTC, commit bb77819, int1 extracted): at
  -0.79 V and +0.79 V the transistors read 112.92 and 135.80 ppm and the model 106.81 and 129.70 ppm from them, over
  model_agreement's 100; int1 swung 1153 mV, against at most 1001 mV at the CI points, and at -0.79 V Q was not held
  after the strobe at 136.72 us, in the coarse search. Not traced yet; the rows of the CI points are met.

## Control testbench and flow

Figures from `python3 benches/logic_bench.py` (Icarus, the ideal analog path in `model/mocza_analog.sv`) and
`signoff sim signoff/mocza.toml logic_flow --corner tt`, 2026-12-21.

- **int2 in reset in the last fine integration.** The first run of the testbench counted 20 failures, one in the
  last fine integration (2048) of every conversion: the control sets RST2 as that integration begins, because the
  reset cycle follows it. The decision after the last integration is not used, so the control was right and the
  testbench's rule was not. The testbench now requires int2 free in fine integrations 1 to N - 1.
- **A chop toggle that no check could see.** Each conversion at a chosen input starts from its own reset, so a
  control that toggled CHOP at the end of every conversion, whatever chop_en said, passed the testbench with 0
  failures (a patched copy of `rtl/mocza_ctrl.sv`). Two unchopped conversions now run back to back, and the same
  patch gives 2056 failures.

## Comparator and phase generator

- The clkgen bench took 53 s: `tran 1n` capped the step at 1 ns (45k points). Fixed with `tran 10n` (10 s).
- Early and late phases were too close: a kit `dlygate4sd3_1` gave 0.55 ns, and the STROBE lead 0.45 ns at tt.
  Replaced by a 65 kohm rhigh into 50 fF: 3.4 ns at tt, 2.0 ns at ff_hot.
- The non-overlap gap was 11.7 ns at ff_hot with rhigh l = 73.5 um (217 kohm). Lengthened to 92 um (270 kohm):
  14.7, 23.7 and 35.4 ns at ff_hot, tt and ss_cold.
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
  clocked for the whole strobe, through the PH1 edge, and Newton's solution of the step across that edge landed on
  its other state (traced above, under "Converter and control"). The comparator is now self-timed: once a latch node
  has fallen (a NOR of the two sense inverters), a 135 kohm rhigh into 100 fF waits about 10 ns at tt, then sets a
  NAND latch `done` that takes the latch's clock low for the rest of the strobe; STROBE low clears it. The latch is
  bistable for some 10 ns, well before the PH1 edge, and the NOR latch holds Q. The three-strobe deck at tt on int1's
  extraction that had taken +31.5 mV at the adder as 0 on its third strobe took all three strobes right, with Q held
  between them.
- **Q flipped in one step with nothing driving it.** With the self-timed latch, a whole conversion at tt (+5 %)
  still took +31.5 mV as 0: read with the comparator's nodes saved, the latch decided right, reset 11 ns later, and
  Q then stood at 1.20 V for 12 ns until one 3.7 ns step in the non-overlap gap put Q at 0.03 V and q_b at 1.11 V,
  with both latch nodes high and the sense inverters low. Newton's solution of that step landed on the NOR latch's
  other state, and the step control let it pass: it admits a charge error of trtol x chgtol = 7 x 10 fC, and the
  latch's output nodes (50 + 10 fF) swing 72 fC. With 200 fF on Q and q_b (240 fC a flip) the same deck kept Q at
  1.20 V through that gap and decided the first three strobes right, and the CI run of 2026-12-21 02:32 decided all
  752 strobes right; but the done latch below flipped at 200 fF too, so the charge alone is not the whole cure.
- **The done latch flipped in one step.** In the CI run of 2026-12-21 02:32, Q left its rail as STROBE fell
  after 3 strobes of the ff_hot conversions. The ff_hot +5 % deck, rerun to 206 us with the comparator's nodes saved:
  at 205.078 us, in the 2.2 ns step that follows the CLK edge and before STROBE had moved, done fell from 1.32 to
  0.02 V and done_b rose, with done_set_b high and STROBE high, so nothing drove them; the latch clock rose, both
  latch nodes dipped to 0.75 V, and Q fell to 0.18 V. Two tries, each rerun on the same deck: done cleared from a
  delayed strobe (a first guess, a race of the clock gate as STROBE fell) flipped the same way, as the flip comes
  before STROBE falls; 200 fF on done and done_b still flipped it (1.32 to 0.29 V in one 1.9 ns step after the CLK
  edge), though Q held. So the step control does not see this flip whatever the node's charge: the steps that follow
  a clock edge are where the solver lands on a latch's other state. Neither try was kept.
  Cause, read on the waveforms of a rerun of the chained tt +5 % conversion's run 6 (commit 4ca3af7, cycles 97 to
  103, where it had counted Q-hold errors): at a CLK fall one 1.445 ns step stepped over the end of the pulse
  source's 1 ns edge, a corner that the solver was not given as a breakpoint; in that step the done latch flipped
  (done 1.2 to 0.03 V, done_b to 1.17 V), the latch clock rose, the StrongARM restarted (latch nodes at 0.6 V) and
  q_b dipped. Fix: CLK is a PWL source whose every edge corner is a point, so a breakpoint (`clock_pwl` in
  `benches/conv.py`): the steps across each edge became 0.1, 0.2 and 0.4 ns, the latch held in all those cycles, for
  about 2 % more iterations. conv9 (`signoff sim signoff/mocza.toml conv -j 9`, 2026-12-21 21:16 UTC, commit
  bb77819, int1 extracted): q_hold_errors 0 in all nine conversions, 138 strobes each.
- **A reset on the first fall locked in the common dip.** A first self-timed version reset the latch as soon as one
  node had fallen and Q agreed. At small inputs both nodes dip together towards the sense inverters' threshold, and
  the inverter that crossed first decided: comp_offset's 3 sigma grew from -4.43 .. 4.35 to -5.09 .. 5.07 mV (tt, 20
  samples), and a whole conversion took -10.95 mV at the adder as 1. The wait above outlasts the regeneration (12 ns
  at 0.1 mV, ss_cold), so the latch overrules an early crossing before its reset: -4.29 .. 4.02 mV.
- **"Timestep too small" as STROBE rose.** With the self-timed latch, 2 or 3 of the 20 comp_decide samples stopped
  within a few ns of a STROBE edge, and any small change of the circuit moved which ones; two whole conversions at tt
  stopped at a strobe too (234.376 and 332.033 us). The new gates' outputs and stack nodes hold a few fF, a charge
  swing of a few fC, under the step control's charge tolerance (1e-14 C); that this let a step cross their edges
  unresolved is a reading, not shown. A charge tolerance of 1e-16 C ran all 20 samples and moved no offset by more
  than 27 uV. The latch's logic nodes now carry 10 fF of route each (12 fC a swing), and all 20 samples run at the
  kit's default tolerance. The bench's STROBE also carries the 10 fF wire that it has in the converter: it was driven
  through 500 ohm into one gate, a 1 ps time constant.

## First integrator and bias
- A PMOS-only pass switch could not pull the PMOS cascode gate down to its bias at ss_cold (8.4 us tail). Fixed with
  transmission gates on every cascode-bias switch.
- The 0.5 um common-mode capacitor switch had about 100 kohm at mid-rail at ss_cold, a slow pole-zero pair with
  3.2 pF (7.2 us). Widened to 4 um (5.9 us).
- Mirror and replica devices with finger widths unlike their masters moved the half current by -20 % / +25 % over
  corners. Ratios now use equal finger widths, and the mirrors L = 8 um.
- The gain bench first referenced the summing node to VCM while VCM still recovered from the first cycle, giving
  gains near 40 dB. Each half is now referenced to its own level at the end of PH1, after a clearing cycle.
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
- **Mn22 in triode in PH1.** In PH1 Mn22's drain is Mn1's gate, so it has only Vgs(Mn1) less Mn1's drain across it:
  80 mV at ss_cold and 30 mV at ff_hot with Mn1 at L = 3 um and gm/ID 24 (Vgs 0.28 V and 0.155 V). Mn1's drain sat
  103 mV lower in PH1 than in PH2 at ff_hot, and through Mn1's gds (gm/gds 17 at that drain) every mismatch that moves
  the PH1 level became offset. A 1 mV gate step on one device of the P half, in a nominal int1 deck with a cap_cmim
  stand-in for the DAC (build/dev, not committed), moved the input-referred offset by 30 uV (Mn21), 21 uV (Mn22),
  11 uV (Mp21), 6.5 uV (Mn1) at ss_cold and 40, 16, 17, 38 uV at ff_hot: with the kit's sigma(VTH) these add up to
  the 48 uV that 12 seeds of the same deck gave. Fixed by sizes alone: Mn1 19 x 0.15 um at L = 5 um (moderate
  inversion, gm/gds 74 at ss_cold, Vgs 0.33 V and 0.19 V), Mn22 three times as wide as Mn21 (13 mV across it in PH1
  at ff_hot) and M1 at L = 4 um. The same steps now move the offset by 9, 7, 12, 2 uV at ss_cold and 16, 4, 18, 13 uV
  at ff_hot, and int1's share of the offset row fell from 47 to 22.9 uV (ss_cold) and from 77 to 43.8 uV (ff_hot)
  sigma (`doc/offset_listing.md`). The cost is gm: settling at ss_cold rose from 6.8 to 7.6 us (limit 8); DC gain
  rose to 71.6 .. 75.8 dB. Still over the 20 uV budget at both corners (pending row int1_offset_budget): the P
  cascodes (0.78 mV sigma at 8 um2) and Mn21 now lead at ss_cold, and at ff_hot Mn1's drain still moves 58 mV
  between the phases, because Vgs(Mn1) there leaves no room for both devices' saturation. Tried in the same deck and
  not kept: Mp21 twice as wide with M1 at L = 8 um (ff_hot sigma 38.7 uV against 43.5 uV over the same 12 seeds, not
  carried to the rows); P cascodes at L = 4 um (no gain: Mp1's drain moves closer to VDD); the Cc switches at
  L = 0.5 um (190 uV: their charge injection and its mismatch dominate).
- **int1's share at ff_hot is half switches.** The same int1 deck at ff_hot over 12 seeds, with the kit's mismatch
  turned off (mm_ok = 0) on groups of devices: every device drawn gives a sigma of 43.5 uV (mean -51.5 uV); switches
  and capacitors matched, 20.8 uV (mean 0); only the four cascodes drawn, 18.6 uV. The Cc switches drawn with the main
  devices gave 51.9 uV and the other switches and capacitors 36.7 uV (12 seeds each, so about 20 % uncertain). At 70 C
  the minimum switches (sigma(VTH) 28 mV at 0.15 x 0.13 um) leak and inject charge exponentially in their threshold,
  which the main devices' sizes cannot reach. With the same seeds, turning off the mismatch of XSw_gn alone (the NMOS
  switch that ties Mn1's gate to its drain in PH1) took the sigma from 43.5 to 24.4 uV and the mean from -51.5 to
  -2.6 uV, while the PMOS switch XSw_gp at L = 0.25 um changed nothing (42.8 uV), and both switches at L = 0.5 um made
  it 190 uV. Doubling XCc_gn to 4 pF gave 37.3 uV (mean -42.0 uV), so the gate's charge error is not all of it; the
  mean that moves with the switch's threshold points to its off-state current. XSw_gn's charge at turn-off and its off-state current
  (0.15 x 0.13 um, 1.3 V of gate swing at ff_hot) are the next step for int1_offset_budget at ff_hot, not done here.

## Offset bench and the offset row

- **Three minutes an offset run.** The first bench cleared int1 for two cycles and integrated four (124 us), and its
  operating point alone took 20 s: ngspice fails the direct Newton solve on the bias block and on clkgen (each alone
  too) and falls back to dynamic gmin stepping, 1,681 iterations at ss_cold. The time points gather at the CLK edges:
  1,120 accepted and 423 rejected points for four edges in 25.6 us at ss_cold. The bench now opens with a 2 us PH1, lets cycle 0 integrate uncounted,
  and counts cycle 1 alone, reading V1 100 ns before each PH2 ends: three CLK edges in 31.2 us, 70 s at ss_cold and 51 to 57 s at
  ff_hot and tt. The operating point is still 20 s of it: nodesets on the bias and clkgen nodes did not spare the
  gmin stepping. offset_uv of ss_cold sample 16 reads 273.212, 273.170, 273.045 and 273.083 uV at reltol 3e-5, 1e-4,
  2e-4 and 3e-4, and a whole listing at 3e-4 stayed within 0.84 uV of the one at 1e-4 (median 0.19 uV) in 39
  samples and took a quarter less time, but stopped ss_cold sample 2 on VREFP (below), so the deck keeps the project's
  1e-4 and the one-minute budget is missed at ss_cold (pending row offset_runtime). Eight cycles of the same sample read
  272.3 .. 274.0 uV (ss_cold) and 295.0 .. 295.8 uV (ff_hot) against 273.2 and 294.9 uV from the single cycle.
- **The first integration from the operating point is not a steady cycle.** Counting the PH2 that follows the
  operating point (13.8 us, 43 s) read 2.5 uV (ss_cold) and 5.8 uV (ff_hot) away from a cycle that follows a whole
  PH2: in the operating point the cascode bias lines have not been dipped by a swap. One uncounted cycle stays.
- **Unit capacitances that read zero.** `@c.xdac.xunit_p0.xcunit.c1[capacitance]` reads 0 before any analysis; the
  mismatch draw is there once the circuit is set up. The bench reads the 128 units after its transient, which costs
  no extra operating point.
- **The DAC share with its sign reversed.** The DAC's SEL ports run SEL63 first, so the bench's 32 high lines select
  units 0 to 31, not 32 to 63. The first share formula had the halves the other way round and read -251.7 uV where
  the sample measured +267.7 uV. Checked since on a known case: a throw-away DAC copy whose unit p0 (at VREFP) has
  1 % more area, at tt without mismatch, reads dac_share_uv = -62.0 uV (a whole 1 % of a 100 fF unit at 0.4 V over 6.4 pF is -62.5 uV) and
  offset_uv = -53.6 uV against 8.3 uV for the plain DAC, a shift of -61.9 uV.
- **A bound that the fast corner missed.** The check that the unit capacitances were read at all first asked for
  6 pF in all; cap_cmim's bcs corner gives 5.77 pF, and ff_hot sample 16 stopped with that error. The bound is 5 pF.
- **Stops on VREFP.** A variant that read V1 1 us into PH1 stopped at ss_cold sample 16 with "timestep too small"
  on node vrefp (24.58 us, 6.25e-19 s step), and the bench at reltol 3e-4 stopped the same way at ss_cold sample 2
  (21.57 us, 40 ns after PH2 of cycle 1 began), as ss_cold sample 11 of the first bench did. Each stop sits in the
  DAC's rail switching as PH2 starts and hangs on the step sequence; the DAC is the lead's block and was not changed.
  The committed bench at reltol 1e-4 ran all 40 samples through. On int1's extraction of 679ac6b (make offset-listing,
  2026-12-21) ss_cold sample 12 stopped the same way (11.81 us, 45 ns into PH1 of cycle 1, 6.25e-19 s step on
  vrefp); the extraction of defa06e had run all 40.
- **Offset row, attempt 1: small cascodes.** Mn21/Mn22 and Mp21/Mp22 at 2 um2: int1's share about 95 uV (ss_cold)
  and 160 uV (ff_hot) sigma (First integrator and bias, above).
- **Offset row, attempt 2: the first cut.** Cascodes of 20 um2 (NMOS) and 8 um2 (PMOS): 2 of 40 samples over
  250 uV (sample 16, 265.4 uV at ss_cold and 308.9 uV at ff_hot) and ss_cold sample 11 stopped; the remainder after
  the DAC share had a sigma of 47 uV (ss_cold) and 77 uV (ff_hot). Offsets from the CI run of 2026-12-20, the
  remainder from a review that read each unit's capacitance in the same decks and seeds.
- **Offset row, attempt 3: Mn1 at moderate inversion.** The sizes above: all 40 samples run, 2 of 40 over 250 uV,
  sample 16 again (273.2 uV at ss_cold, 294.9 uV at ff_hot), whose DAC share alone is 251.7 uV; int1's share has a
  sigma of 22.9 uV (ss_cold) and 43.8 uV (ff_hot) (`doc/offset_listing.md`). Sample 16 can't pass on int1: it would
  need int1's share there below -1.7 uV at both corners. What would move it is in the DAC (unit area or dynamic
  element matching), the lead's block.

- **An offset that only the extraction has.** In the CI run of 2026-12-20 21:00, the first in which the offset bench
  simulates int1's extraction, every sample read about -1.0 mV at ss_cold and -3.2 mV at ff_hot, where the schematic of
  the same sizes had read -230 .. 309 uV over the same seeds with the earlier bench. The extracted netlist
  (`signoff extract signoff/int1.toml int1`) coupled the two halves' floating nodes unequally: gn_p to gp_n 13.2 fF
  but gn_n to gp_p 0.17 fF, fn_p to fp_n 11.0 fF but fn_n to fp_p 0.77 fF, fp_p to gn_n 7.9 fF but fp_n to gn_p
  0.05 fF. Tried on ff_hot sample 1 (seed 1), in copies of that run's deck (build/dev, not committed): the
  extraction read -2754.9 uV (int1's share -2892.2 uV); with each of its 231 wiring capacitors raised to its mirror
  twin's value (the same nets with the halves exchanged) it read 161.9 uV (int1's share 24.7 uV), and with only the 10
  capacitors among gn, gp, fn and fp balanced 238.6 uV (101.4 uV). The three largest were trunks that stood side by
  side in the band left of the rows, sorted by name (fn_p beside fp_n, fp_p beside gn_n, gn_p beside gp_n); the
  fix is in "Layout of int1", below. The offset row stays open: one sample stopped on vrefp (doc/offset_listing.md).
- **The circuit fault went uncaught.** In the CI run of 2026-12-20 21:00, the cascode fault, a patch of int1's
  schematic, no longer failed int1_gain: that row now simulates int1's extraction, which the schematic does not draw.
  The fault is now aimed at int1's LVS, which the patched schematic fails against the drawing.
- **int1 resized for its offset, then redrawn.** Sizes that cut int1's residual offset on the schematic (Mn1 at
  L = 5 um, Mn22 three times wider, M1 at L = 4 um; 22.9 uV at ss_cold and 43.8 uV at ff_hot, against 47 and 77 uV)
  were drawn again with Mn21 and Mn22 matched in pairs across the halves. The redrawn int1 passed DRC and LVS, but its
  extraction settled in 8.09 us at ss_cold against 8 us: the longer Mn1 row put 175 to 190 fF of wiring on each gate.
  int1 keeps its drawn sizes; the resized drawing stays off the main line.

- **Stiff source nodes in the offset bench.** Offset samples stopped with "timestep too small" on VREFP as the DAC's
  rails switched (above, Stops on VREFP): the bench fed each reference through 100 ohm into the rails' few tens of fF,
  and the input and the clock likewise into gate and switch capacitance alone. The bench now decouples each reference
  at its pin with 1 nF, gives the input pins 1 pF of pad and ESD and the clock a buffer's 1 kohm and 50 fF, as the
  conversion deck does (ss_cold, samples 1 and 2, int1 extracted as drawn before its halves matched: -954 and
  -850 uV, inside the -1206 .. -728 uV that the CI run of 2026-12-20 read on that drawing).
- **A stop in clkgen's slow edge, named VREFP (review W10).** ss_cold sample 6 stopped in the CI run of 2026-12-21
  02:32 (int1 extracted) with "timestep too small" on vrefp at 11.8133 us, and again in a rerun of the row (2026-12-21
  15:38 UTC). Read on the waveforms of that deck: the stop fell 47.7 ns after CLK rose, as clkgen's slow PH2-to-PH1
  edge (270 kohm into 100 fF) crossed the threshold of the inverter it feeds; PH1 had not risen and VREFP moved 0.1 uV
  in the last 30 ns, so the rails were not switching (ngspice names the first node of its list that fails, and vrefp
  is the first that no source drives). Newton failed at the 1.9 ns step and at every cut step down to delmin. Likely
  cause, read in ngspice 45 and not traced in the solver: the pivots picked at the first time point, a 1 ns step
  (tstep/100 of `tran 100n`) where conductances and C/h are of one size, are kept for the run. Fix: `tran 1p`, a
  10 fs first step, where C/h dominates every node as on the cut steps; the step limit and tolerances are unchanged
  (accepted points are saved, so the print step sets nothing else). With the DAC before its select inverters were
  removed (2026-12-21 17:52 to 18:27 UTC, int1 extracted) all 40 samples ran, sample 6 at -16.46 uV and the other 39
  within 0.36 uV of the same rerun before the change; at reltol 3e-5 four samples moved by at most 0.16 uV.
  With the DAC of commit bb77819 (no N-half inverters; its samples draw differently) all 40 samples ran again,
  -158.6 .. 240.7 uV at ss_cold and -226.4 .. 245.2 uV at ff_hot (`signoff sim signoff/mocza.toml offset --corner
  ss_cold,ff_hot --samples 20 -j 2`, 2026-12-21 from 21:17 UTC, int1 extracted): the row is met.
- **The offset figure is good to about half a microvolt.** Step-control changes alone (step limit 200 ns or 2 us,
  trtol 50, reltol 3e-5) moved ss_cold samples 1 and 2 by 0.1 to 1.2 uV (2026-12-21, int1 extracted), against the
  +-250 uV limit; a deck change counts as leaving the figures alone when they move by less than that.
- **Where an offset run's time goes (offset_runtime).** `rusage all` at pauses of one run (ss_cold sample 1,
  2026-12-21 16:33 UTC): reading the deck about 5 s, the operating point 1,130 Newton iterations and 18 s, each of
  the three CLK edges 1,660 to 1,810 iterations and about 30 s, the flat phases and RST's fall 6 s in all, at about
  16 ms an iteration. The operating point cannot start with a direct solve (every OSDI transistor is off at zero bias
  and clkgen's inverter nodes float: "singular matrix"), so ngspice falls back to gmin stepping; the bench now goes
  there at once (`noopiter`). trtol 50 saved a third of the iterations but moved sample 2 by 1.1 uV, a 2 us step limit
  moved sample 1 by up to 1.2 uV, and vntol and gminfactor settings saved little, so none was kept: an offset run
  stays about 100 s of one core, against the plan's 1 min and the review's 45 s.

## DAC and second integrator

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
- The switch_settle bench selected every unit, so the second rail of each half was never exercised. It now selects
  odd units, then even units.

## Layout of int1

- **Every port shorted to the substrate.** The first drawing extracted as one net. The kit's PMOS PCell draws each
  source and drain Metal1 strip as several overlapping rectangles, and the script took each rectangle for a strip of
  its own, so the Metal2 stubs of sources and drains overlapped. Each layer of a PCell is now merged before its
  strips, fingers and diffusion are read.
- **Off-grid vias.** Vias centred on the kit cells' pins (0.4675 um) broke the 5 nm grid and the Via1 and Via2
  widths (44 off-grid shapes, 3 V1.a and V2.a errors). Every centre is now snapped to the grid.
- **TopMetal1 too near the top plates.** The first TopMetal1 line above each capacitor array was 1.28 um from the top
  plates of the last row (TM1.b, 26 errors). The lines start 1.8 um above the array.
- **Output coupled onto the floating gates.** The first LVS-clean extraction gave 55.2 dB of gain at tt against
  70.3 dB on the schematic (2026-12-20). While int1 integrates, the gates of Mp1 and Mn1 float on Cc (2 pF), so a
  capacitance from the output to a gate feeds back like a Miller capacitance: 1 fF on one gate costs about 5 dB. The
  extraction held 1.67 fF from OUTP to gp_p and 1.08 fF from cmp (which follows OUTP in PH2) to gp_p, almost all of
  it where the TopMetal2 lines of the gates crossed the bottom-plate rims of Ci and Ccm. Each Cc now fills two
  mirrored columns of its own, fenced by dummy columns, with TopMetal2 lines that run over its own units only. The
  tracks and trunks are ordered by how their nets move (floating, quiet, switching) with a free track between
  groups, the switches on floating nets sit apart from the others, and the switching nets' trunks come first so
  that their tracks stop short of the gates' trunks. The couplings of any output or common-mode node to a gate fell
  to 0.06 to 0.21 fF, and the gain to 67.2 dB at tt.
- **Wiring that slowed the settling.** With the trunks at the far right of the arrays, every track ran about 250 um,
  and the extraction settled in 9.0 us (tt), 8.03 us (ss_cold) and 9.13 us (ff_hot) against 8 us
  (`signoff sim signoff/mocza.toml int1_settle --corner C`, 2026-12-20). The cascode bias lines dipped 58 mV (vcn)
  and 105 mV (vcp) at each swap and took microseconds to recover through their 40 nA stacks; the cascode gate lines
  carried 240 fF of wiring each and vcn 460 fF, and the summing nodes 1.2 pF each (350 fF between SUMP and SUMN from
  dummies shorted on the other half's node, about 190 fF each to OUTP and cmp from bottom-plate lines under other
  nets' plates). The trunks now stand left of the rows, the cascode-gate switches sit between the input rows, the
  bias capacitors next to the rows, the bottom-plate lines in the gaps between rows (under a whole-column Metal5
  plate where a Cc column crosses them), and every dummy is shorted on its half's own summing node. The cascode gate
  lines fell to 35 to 48 fF, the summing nodes to about 0.75 pF, and the settling to 6.60 us (tt) and 7.99 us
  (ss_cold); 7.99 us held with reltol 1e-5 and a 1 ns print step. The gate lines of each cascode pair swing apart at
  a swap, and so do vcn and vcp, so 22 fF between gcn21 and gcn22 and 49 fF between vcn and vcp weighed double. A
  free track between any two tracks brought these to 10 fF and 25 fF, and the settling to 6.14 us (tt), 7.80 us
  (ss_cold) and 5.37 us (ff_hot). At ss_cold the N half is the slower: the vcn dip at the swap leaves Mn1's drain
  near 145 mV, and the tail follows vcn's recovery through its 40 nA stack.
- **The halves' floating nets drawn unlike.** The trunks stood in name order and the tracks of a channel too, so
  each floating net had a neighbour of the other half that its twin lacked (above, Offset bench and the offset row);
  M1_p and M1_n stood side by side at the end of the bias row, and the N half's gate switch faced the P half's
  one with its floating-source node. The trunks and tracks of a net's two halves now stand side by side between two
  VSS shields (the shield trunks tied by every VSS track, which runs to the farthest of them), in the same order in
  every channel, so that both halves' tracks cross the same trunks; each interleaved row is the mirror image of
  itself with the halves exchanged (its right half's units flipped); M1_p and M1_n interleave in a row of their own;
  the N half's gate switches are flipped to face the P half's with their gate nodes. Largest cross-half
  differences left: 1.3 fF (fn_n to fp_p 6.15 fF, fn_p to fp_n 4.87 fF) and 0.17 fF between a gate and its own
  half's floating source, from Metal2 stubs of the N half that reach one track farther; with every wiring capacitor
  balanced as above, ff_hot sample 1 moved from 38.2 to 37.3 uV of int1 share. DRC and LVS clean, int1_gain 68.7 /
  68.7 / 69.4 dB at tt / ss_cold / ff_hot (`signoff run -j 2 signoff/int1.toml`, SIGNOFF PASS, 2026-12-21); on the
  extraction int1_settle 6.38 / 7.88 / 4.96 us, int1_loop 63.7 deg at worst (`signoff sim signoff/mocza.toml BENCH
  --corner tt,ss_cold,ff_hot`, 2026-12-21; 6.14 / 7.80 / 5.37 us before); gn_p carries 192 fF of wiring (175 fF
  before). Offset on the extraction: 39 of 40 samples within +-250 uV, int1's share 36.9 uV (ss_cold) and 68.6 uV
  (ff_hot) sigma (`make offset-listing OFFSET_JOBS=2`, 2026-12-21, doc/offset_listing.md).
- **Gates of the two halves side by side.** In the drawing above the twin gate trunks and tracks stood 1.2 um apart
  over their whole length: gn_p to gn_n 40 fF in the resized drawing (below), which the differential settling sees
  twice. Each gate of a half now stands between two VSS shields two free tracks away (trunks 2.4 um from their
  shields), its twin beyond the next shield; the other nets' twins stay side by side. The cascodes match in pairs
  across the halves (Mn21_p with Mn21_n, Mn22_p with Mn22_n, in units of half the narrowest device, as in
  branch layout2), every matched row is its own mirror image, and the other half's summing-node line above each
  array lies one pitch farther from the gate lines (gn_p to SUMN 9.9 fF before). gn_p carries 160 fF of wiring,
  gn_n 175 fF; gn_p to gn_n 3 fF. DRC and LVS clean, int1_gain 68.8 / 69.1 / 69.6 dB at tt / ss_cold / ff_hot
  (`signoff run -j 2 signoff/int1.toml`, SIGNOFF PASS, 2026-12-21); on the extraction int1_settle 6.30 / 7.77 /
  4.89 us and int1_loop 63.8 / 63.9 / 64.0 deg (`signoff sim signoff/mocza.toml BENCH --corner tt,ss_cold,ff_hot
  -j 2`, 2026-12-21), int1_gain_mismatch 66.8 dB worst over 20 samples at ss_cold (`signoff sim
  signoff/mocza.toml int1_gain --corner ss_cold --samples 20 -j 2`, 2026-12-21). Offset: every measured sample
  within +-250 uV, int1's share 46.0 uV (ss_cold, 19 samples;
  sample 12 stopped on vrefp) and 72.5 uV (ff_hot) sigma (doc/offset_listing.md).
- **The resized int1 in the symmetric drawing settles too slowly.** With the sizes that cut int1's offset on the
  schematic (spice/int1.spice of bd7910a: Mn1 at L = 5 um, Mn22 three times wider, M1 at L = 4 um; 7.59 us at
  ss_cold on the schematic), layout/int1.py drew a clean extraction that settled in 8.26 us at ss_cold with every
  floating net between shields one free track away, and in 8.19 us with the drawing of 679ac6b, against 8 us
  (`signoff sim signoff/mocza.toml int1_settle --corner ss_cold -j 1` in a work tree of the branch with that
  schematic, not committed, 2026-12-21). In copies of the 8.26 us deck (build/dev), with the wiring capacitors of
  one group of nets taken out: all of them 7.47 us; the gates gn and gp 7.94 us; the summing nodes 8.08 us; the
  outputs and common-mode nodes 8.12 us; the cascode gates and their bias lines 8.23 us; the floating-source nodes
  fn and fp 8.25 us; Mn1's and Mp1's drains 8.25 us; every device's drawn junction areas given back to the kit's
  own 8.26 us. The floating-source nodes do not set it: the gates' wiring does, and even none of it leaves 7.94 us,
  so shorter or farther-shielded gate lines alone cannot give the resized int1 a margin under 8 us. The resized
  sizes stay off the branch; and on the schematic they gave 22.9 and 43.8 uV (ss_cold, ff_hot), still over the
  20 uV budget.


## Real-number model and its parameters

These were met while building `model/` (`mocza_analog.sv`, `params.py`, `run_model.py`) and the model benches, on
2026-12-21, at tt through `signoff sim signoff/mocza.toml model_inl|model_noise --corner tt`, or with the same decks
run by hand in a bench folder.

- **A record kept as a 2048-bit vector.** The top first stored each fine bit into a 2048-bit vector and wrote it at
  the end of the conversion; in Icarus a write into that vector cost about 0.4 s of a 1.2 s chopped pair. The top now
  writes each bit to the record file as it is taken.
- **Unit sums redone every cycle.** The model summed C x rail over the 128 units in each integration. It now keeps
  the sums of the last two select words, which are all that the fine cycles use; 143 of about 37,000 integrations
  miss them in a nine-pair sweep. A chopped pair of 2048 fine cycles still takes 0.6 to 0.8 s of one core; the cost
  follows the select lines' toggling (with the integration taken out the run took a quarter of the time), and was not
  traced further.
- **A `dc` sweep with expressions.** `dc Vcomp_p {vdd/2 - 20m} ...` in the control section stopped ngspice with "Bad
  syntax"; the sweep limits are now written as numbers from the corner's supply.
- **A comparator sweep that cost 27 s.** The offset's DC sweep of ±20 mV in 0.05 mV steps evaluated the DAC's 860
  devices at each of 801 points (27 s of the deck's 30 s). The preamplifier is linear within ±1 mV of its crossing
  (gain 31, read from the same sweep), so ±8 mV in 1 mV steps with linear interpolation finds the same crossing
  (sample 1 of tt: -0.4549 mV both ways) in 17 points.
- **int1's gain stair at a 20 ns step.** Ten integrations with a 20 ns step limit took 68 s (5,131 accepted points,
  2 ms a Newton iteration for int1's extraction and the bias). The stair now takes five integrations (two past the
  reach, three across it) with a 500 ns limit, 23 s at the same load. In sample 1 the settling of the P and N halves
  read 3.86 and 5.10 us with the 100 ns limit and 4.41 and 4.78 us with 500 ns: the unsettled share at the strobe
  moves between 2e-6 and 8e-7, which no conversion figure of the model sees.
- **Node noise is not sampled charge.** The first noise estimate integrated .noise at the halves' shared input lines
  and read 217 uVrms differential, which is the kT/C of those lines' 100 fF, not a charge that an integration keeps.
  Noiseless observers in the bench now form what is frozen: each summing node's charge as PH1E opens, over Cs, and
  int1's auto-zero level on Cc times the integration's noise gain.
- **The comparator's input-referred noise over 10 GHz.** `inoise_total` up to 10 GHz read 21 mV, the preamplifier's
  output noise divided by a gain that falls with frequency. The comparator's noise is now its output noise over its
  DC gain (4.17 mV / 30.7 = 136 uVrms at tt).
- **A unit 10 % large is below the INL row.** The first planted fault drew unit 32 of the P half with an 8.51 um side
  (10 % more capacitance). In two samples of `model_inl` at tt on the patched copy the INL rose from 16.9 .. 31.4 ppm
  to 317 .. 330 ppm, under the 400 ppm row. The charge balance of an exact converter with that unit, over 770 inputs
  across the range, gives at most 360 ppm for any unit (a step of 0.05 LSB, 780 ppm, at the unit's level, halved by
  the best line), so no sweep can make that slip fail the row; the stretch row (100 ppm) sees it. The planted fault is
  now the half unit drawn at a whole unit's 8.11 um side, a one-line slip that the inl row fails at 2229 .. 2270 ppm
  (two samples, tt, worst point at +0.64 V).
- **Noise row, attempt 1: over the limit on int1's auto-zero noise.** `model_noise` at tt (2026-12-21) gives
  3.852 uVrms at 27 C and 4.130 uVrms at 70 C against 3 uVrms, from 128 seeded conversions of 2048 cycles at
  0.10625 V, each figure agreeing with the sinc^2 estimate from the same per-integration noise (4.03 and 4.32 uVrms).
  A first run at 0.0987 V, 1.3 mV below a coarse boundary, gave 3.854 and 4.136 uVrms.
  .noise of the blocks held in PH1, from 10 kHz to 10 GHz, puts 158 uVrms at the differential input per integration
  at 27 C: 59 uVrms of charge sampled on the summing nodes, 43 uVrms of the units' kT/C left by the rail switches, and
  140 uVrms from int1, whose auto-zero level on Cc (the mean of its two gates) reads 47 uVrms differential, times the
  integration's noise gain of 2.1, taken twice for the auto-zero and the integration. The plan's budget gave int1
  80 uVrms. The cause is int1's sampled noise on Cc, not the kT/C of the DAC; the estimate's own choices (taking the
  integration phase equal to the auto-zero phase, and the 10 kHz lower limit, below which the auto-zero and the
  chopper act) are a first cut. Not fixed yet: the row stays pending with this figure.
- **Model benches over their run time (review W9).** In the CI run of 2026-12-21 02:32 model_inl took 14.9
  core-minutes for 20 samples, model_noise 3.9, and the inl fault reruns model_inl: about 34 against the 10 of the
  architecture. Where a model_inl sample's time goes (sample 1 at tt, each deck rerun by hand on one core,
  2026-12-21 15:58 to 16:40, with other runs loading the machine): the sample deck (the converter held in PH1,
  1,183 devices) spends 0.5 s loading, 3 to 5 s expanding subcircuits and parameters and 1.6 to 2.9 s parsing, then
  431 Newton iterations (8.8 s) on its operating point, where Newton from ngspice's start fails and gmin stepping
  solves it (noopiter, itl1 up to 1,000, gminfactor 100 and 1,000 and bypass all took as many or more), and 64 on
  the 16 further sweep points; the kit's `.lib` sections with a two-element circuit load in 0.4 s. int1's stair
  spends 1.7 s loading, 384 iterations (1.5 s) on its operating point and 31 s on its transient (2,042 accepted and
  558 rejected points, 8,971 iterations at about 3.5 ms), half of the points in the 200 ns after PH1 falls, 30 to
  40 at each phase edge as int1's phase buffers switch. Icarus took 12.2 s for the 17 chopped pairs, 55 % of it in
  the control's `assign sel = thermometer(units)`, a 64-pass loop in an automatic function each cycle: a copy of the
  control with `(64'd1 << units) - 1` in its place took 5.6 s with the same records byte for byte, and model_noise's
  64 pairs 25.0 s against 50.5 s (not applied: the control is not the model's to change). Python takes under 0.5 s.
  The noise deck solved five operating points from ngspice's start, 1,840 iterations and 40 of its 45 s.
  Two cuts keep every figure: model_inl converts one point of each mirrored pair of its sweep (11 chopped pairs for
  17 points), since without noise the model's swapped conversion at v is its direct conversion at -v bit for bit,
  which the bench checks at +-0.8 V in every run; and the noise deck starts its operating points from the sample
  deck's solution of the same circuit (`.nodeset` from `wrnodev`), 125 iterations in place of 1,840, with the same
  noise figures to six digits. Before and after, run side by side from copies of commits b07c1fd and 9efb212 (tt,
  `-j 1` each, this machine with 7 to 9 other runs): model_inl's 20 samples 20.2 and 18.4 core-minutes
  (16:45 to 17:08), again 21.7 and 20.6 (17:26 to 17:51), model_noise 3.36 and 2.66 (17:09 to 17:13), the sum of the
  runs' cpu_seconds; inl_ppm the same in every sample (7.881 .. 46.612) and noise_uvrms the same (3.893 at 27 C,
  4.172 at 70 C). With the fault's rerun that is 43.7 against 39.4 core-minutes on this machine, against 10.
  Measured and not applied: int1's stair at reltol 1e-3 (the decks' 1e-4) took 22 s against about 30 s (1,128
  accepted points) and moved inl_ppm of samples 1, 2, 8 and 13 by at most 0.003 ppm, but int1's mid-range gain by
  up to 0.05 dB and settle_us by -9 to -13 %; trtol 20 and 50 cut the points to 1,547 and 1,255 and moved settle_us
  from 5.04 to 4.76 and 4.62 us. One ngspice run for the sample deck and the stair saves one `.lib` load, 0.4 s of
  about 50 s, and would draw int1's mismatch after the converter's. The sample deck's own solution as `.nodeset` takes
  its operating point to 4 iterations, but none exists before it in a run; int1's and the top level's nodes alone
  took 46, and no smaller set that was tried helped. Another sample's int1 parameters moved inl_ppm by at most
  0.03 ppm (samples 1, 8, 13), another's comparator offset by up to 2.7 ppm (sample 13), so the sample deck must
  keep the converter's draw and offset. Fewer noise conversions move noise_uvrms by its own 6 % scatter. The floor:
  each of the 40 model_inl runs of a CI run parses the whole converter and solves its operating point, whose
  instance order sets the units' draws, 13 to 14 s a run, 9 core-minutes before the stair and Icarus; the row
  stays pending (model_runtime). The planted half-unit fault reads 2,229.4 and 4,109.3 ppm in samples 1 and 2
  (worst at +0.64 and -0.8 V) with the code of b07c1fd and of 9efb212 alike (2026-12-21 17:16 and 17:20, patched
  copies); the 2,270 ppm above came from an earlier state.

## Datasheet plots

- **int1's gain stair is good to about 0.5 dB mid-range.** `int1_stair` steps int1's output by 0.2 V differential, so
  near mid-range a step moves the summing nodes by about 60 uV. The ss_cold deck of `signoff sim signoff/mocza.toml
  int1_stair --corner ss_cold` (2026-12-21, int1 extracted), run again by hand with reltol 1e-5 and a 100 ns step
  limit in place of 1e-4 and 500 ns, read 70.05 .. 70.52 dB at the three mid-range points where the run read
  70.37 .. 70.61 dB; every point beyond +-250 mV moved by 0.25 dB or less, and the reach did not move. The datasheet
  quotes the curve as 68 dB or more within +-400 mV, which holds under both settings, and not its mid-range figure.
  The same deck's settling of the middle step moved from 6.46 us to 7.01 us, as the model's stair did in sample 1
  (above): the model's settle_error comes from a figure that follows the step limit.
