Design review
=============

The plan was reviewed twice before circuits existed, by reading it against the specification and working failing
cases through it by hand. The first round gave R1 to R10, the second round cases S1 to S3. After three landings the
plan's conversion and noise budgets were changed and reviewed once more, which gave R11 to R18. Each case that held is
kept below with its severity, the fix, and the test or run that covers it. Status and figures are in the project's
review table (``doc/review.md``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The comparator decides after int1 settles, so registers clocked on the same edge read Q before it is valid
       and each bit steers the integration after next; the loop has a pole at abs(z) = 1.52.
     - Fatal
     - STROBE as PH2 ends; Q held by a set-reset latch for the cycle, whose gating closes 1.1 ns before the latch
       resets; registers take Q half a cycle later (S1).
     - Logic bench (pending); every transistor conversion.
   * - R2
     - The N half's half unit took the complement of HI and moved 40 fC every cycle, a 6.25 mV offset.
     - Fatal
     - Each half unit has HS (sampling level) and HI (integrating level); the N half exchanges the references.
     - dac_charge bench; nominal offset run.
   * - R3
     - Nothing held int1's output common mode; 44 uV a cycle of level error walks it past the swing in 2048 cycles.
     - Major
     - A passive switched-capacitor common-mode loop in int1.
     - conv prints int1's common mode; the 2048-cycle record (pending).
   * - R4
     - int1 summed the coarse steps, and int2 entered the fine conversion loaded with coarse outputs (200 ppm).
     - Major
     - int1 cleared in the PH1 of every coarse and half-LSB cycle; int2 held in reset until fine cycle 1.
     - Logic bench (pending); transistor conversion at +60 % of full scale.
   * - R5
     - Clamping the fine range at the ends put the input at the loop's edge, and at +-0.8 V the states grow without
       bound.
     - Major
     - The half unit centres the end ranges: -0.5 .. 1.5 and 62.5 .. 64.5.
     - Decimator tests; logic bench and model_inl sweep (pending); conversions at +-0.79 V (pending).
   * - R6
     - The offset budget did not close, and a short bench of int1 alone could not see the DAC.
     - Major
     - int1's residual offset budget of 20 uV; an offset bench with all 130 units, the chopper and mismatch.
     - offset row, 20 samples at ss_cold and ff_hot.
   * - R7
     - Four thousand transistors made a conversion 23 to 28 minutes and CI over 200 CPU-minutes.
     - Major
     - At most 2,500 transistors; KLU in transient decks; a 10-cycle deck timed first.
     - Run times in the README.
   * - R8
     - The model-agreement figure had no bench, and a separate bench would simulate every conversion twice.
     - Minor
     - conv prints model_diff_ppm from the same conversion.
     - model_agreement row (pending).
   * - R9
     - A 50 ns non-overlap from kit delay cells needed about 170 cells a gap.
     - Minor
     - One slow edge a gap: a kit inverter into rhigh and cap_cmim.
     - clkgen_gaps bench at ss_cold and ff_hot.
   * - R10
     - The power row left out the control logic, which runs in d_cosim.
     - Minor
     - conv adds a bound from a Yosys synthesis against the typical Liberty.
     - power row.
   * - S1
     - The state registers, clocked by the CLK edge that also ends PH2, move SEL and HI before PH2 has opened;
       at 33.1 LSB a 1.5 unit step flips the half-LSB decision and the modulator overloads.
     - Fatal
     - The control's registers take the falling edge of PH1, half a cycle after the strobe, with Q held by the
       comparator's latch; SEL, HS and HI settle in the non-overlap gap before PH2 closes the reference switches.
     - Logic bench (pending); every transistor conversion.
   * - S2
     - With an equal adder and Ci = 6.4 pF, a 6 mV comparator offset is 0.48 LSB at the input, enough to put an
       input near a half-LSB boundary outside the fine range.
     - Major
     - Ci = 3.2 pF (int1 gain 2) and adder weights 2/3 and 1/3; the comparator's 3-sigma offset, referred through the
       adder and int1, stays under 5 mV at the input.
     - comp_offset row (20 samples); model_inl with drawn comparator offset and clipping (pending).
   * - S3
     - An input common mode away from 0.6 V (a bridge at 0.54 V) puts 0.38 pC of common-mode charge into int1 every
       cycle, which a loop sized for 25 mV cannot return.
     - Major
     - Still open: the loop holds 0.6 V +- 25 mV; 0.54 .. 0.66 V needs about 3.8 pF a capacitor or common-mode
       cancellation at the input.
     - Pending row icm_range.
   * - R11
     - A long transient keeps the pivot order of its first time point; 8 of 9 CI conversions stopped with "timestep
       too small", and no solver setting removed the stops.
     - Fatal
     - A conversion is a chain of ngspice runs with a checkpoint every cycle and a restart from a checkpoint after a
       stop.
     - Every CI conversion, its restarts printed; ``make conv-restarts``.
   * - R12
     - int1's auto-zero level on its 2 pF offset-storage capacitors gave 140 uVrms per integration, and the noise row
       4.0 uVrms against 3.
     - Major
     - int1's share at most 70 uVrms per integration at 27 C.
     - noise row at 27 and 70 C (pending).
   * - R13
     - Nine conversions at 20 minutes, the offset samples and the model benches exceed what a 2-core machine gives CI.
     - Major
     - A conversion at most 25 minutes of one core with its restarts; CI within 100 minutes on 8 cores, its
       core-minutes recorded.
     - Run times in the README.
   * - R14
     - A restart could glitch the select lines while the reference switches are closed, or show the control a false
       PH1 edge or reset, since every digital node starts at zero.
     - Major
     - Checkpoints 2 us into PH1; the co-simulation wrapper replays the control's inputs, holds its outputs and takes
       its pins only once they have settled; each restart is checked against its checkpoint.
     - ``tests/test_replay.py``; the check after every restart.
   * - R15
     - A larger offset-storage capacitor cuts the held noise less than in proportion, because the gates, junctions and
       wiring stay.
     - Major
     - Cc sized from a .noise run of the auto-zero configuration with 10 % margin at 70 C.
     - noise row; int1's rows on its redrawn extraction (pending).
   * - R16
     - A restart is deterministic, so a stop that comes again would repeat forever, and a stop before the first
       checkpoint has nothing to go back to.
     - Major
     - A checkpoint every cycle; one further back on each repeat; at most three attempts a stop and thirty a
       conversion; from time zero with another first step before the first checkpoint.
     - ``tests/test_conv.py``.
   * - R17
     - A restart or a tighter step control flips a near-threshold bit, after which the bitstreams part.
     - Minor
     - The same k and half bit, adder inputs within 50 uV up to the first differing decision, estimates within 25
       ppm.
     - ``make conv-restarts`` and ``make conv-tight`` (``benches/same_record.py``).
   * - R18
     - A paused and resumed run left the comparator's output latch at its metastable middle.
     - Major
     - No pauses: every node is saved, and the checkpoints are written from the saved values when a run ends or stops.
     - conv_q_hold row in the chained conversions.
