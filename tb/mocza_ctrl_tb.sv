// Self-checking testbench of the conversion control around the analog path's model.
`timescale 1ns / 1ps
`default_nettype none

module mocza_ctrl_tb;

    localparam int      NFINE    = 2048;
    localparam int      LAST     = 7 + NFINE;
    localparam realtime PERIOD   = 19531.25;    // 51.2 kHz
    localparam realtime GAP_NS   = 10.0;        // shortest non-overlap gap
    localparam real     UNIT_V   = 0.025;
    localparam real     FINE_TOL = 0.05;        // units; the ideal loop leaves about 2 units / NFINE, a model more

    // DEVICE AND MODEL
    logic        ph1 = 1'b0;
    logic        rst_n = 1'b1;
    logic        chop_en = 1'b0;
    logic        q;
    real         vin = 0.0;
    logic [63:0] sel;
    logic        hs, hi, rst1, rst2, chop, half, fbit, fvalid, done;
    logic [5:0]  k;

    mocza_ctrl #(.NFINE(NFINE)) control (
        .ph1, .rst_n, .chop_en, .q, .sel, .hs, .hi, .rst1, .rst2, .chop, .k, .half, .fbit, .fvalid, .done
    );

    mocza_analog analog (.ph1, .vin, .sel, .hs, .hi, .rst1, .rst2, .chop, .q);

    // FAILURE COUNT
    int failures = 0;
    int checks = 0;

    task automatic check(input logic ok, input string what);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            if (failures <= 40) $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
        end
    endtask

    // CLOCK
    // Q is read as the control reads it, at the instant PH1 rises.
    logic taken_q;

    initial forever begin
        #(PERIOD / 2);
        taken_q = q;
        ph1 = 1'b1;
        #(PERIOD / 2);
        ph1 = 1'b0;
    end

    // SELECT LINES ONLY IN THE GAP
    // Every output that reaches the DAC or the integrators may change only within GAP_NS after PH1 falls;
    // the asynchronous reset is the exception.
    realtime fell = 0.0;
    always @(negedge ph1) fell = $realtime;

    always @(sel or hs or hi or rst1 or rst2 or chop) begin
        if (rst_n === 1'b1 && $realtime > 0.0)
            check(ph1 === 1'b0 && $realtime - fell <= GAP_NS,
                  $sformatf("an analog control changed %0.1f ns after PH1 fell, PH1 = %b", $realtime - fell, ph1));
    end

    // EXPECTED SEQUENCE
    // Levels are in half units: 2 x (units at VREFP) + HI - HS, where HS is the level it held while sampling.
    function automatic int ones(input logic [63:0] bits);
        int count = 0;
        for (int i = 0; i < 64; i++) count += int'(bits[i]);
        return count;
    endfunction

    int  cycle;                                 // integration within the conversion, 0 = reset cycle
    int  conversion;                            // conversions begun since the reset was released
    int  sar, expected_k;
    logic expected_half;
    int  range_low, range_high;                 // fine range in half units
    int  fine_ones;
    logic last_q;                               // Q taken after the previous integration
    logic sample_rst1, sample_rst2, sample_hs, sample_chop;  // held in the sampling phase before this integration
    real estimate;                              // fine result in units
    int  results;
    real result_units[$];
    int  result_k[$];
    logic result_half[$];

    task automatic start_record();
        cycle = 0;
        conversion = 0;
        sar = 0;
        fine_ones = 0;
    endtask

    always @(posedge ph1) begin
        sample_rst1 <= rst1;
        sample_rst2 <= rst2;
        sample_hs   <= hs;
        sample_chop <= chop;
        last_q      <= taken_q;
    end

    // Outputs of each integration are read 5 ns after PH1 falls, inside the gap.
    always @(negedge ph1) if (rst_n === 1'b1) begin
        #5;
        judge_integration();
    end

    task automatic judge_integration();
        int level;
        level = 2 * ones(sel) + int'(hi) - int'(sample_hs);

        // the bit decided after the previous integration completes the SAR or steers this one
        if (cycle >= 2 && cycle <= 7) sar = sar | (int'(last_q) << (7 - cycle));
        if (cycle == 8) begin
            expected_k    = sar;
            expected_half = last_q;
            if (sar == 0 && !last_q) begin
                range_low  = -1;
                range_high = 3;
            end else if (sar == 63 && last_q) begin
                range_low  = 125;
                range_high = 129;
            end else if (last_q) begin
                range_low  = 2 * sar;
                range_high = 2 * sar + 4;
            end else begin
                range_low  = 2 * sar - 2;
                range_high = 2 * sar + 2;
            end
        end

        // R4: int1 cleared before every coarse and half-LSB integration and before fine cycle 1, never after
        if (cycle >= 1 && cycle <= 8)
            check(sample_rst1 === 1'b1, $sformatf("R4: int1 not cleared before integration %0d", cycle));
        if (cycle >= 9)
            check(sample_rst1 === 1'b0, $sformatf("R4: int1 cleared in fine integration %0d", cycle - 7));

        // R4: int2 held in reset through the half-LSB step, free from fine cycle 1
        if (cycle <= 7)
            check(rst2 === 1'b1 && (cycle == 0 || sample_rst2 === 1'b1),
                  $sformatf("R4: int2 not held in reset in integration %0d", cycle));
        // The decision after the last integration is not used, so int2 may be cleared in it.
        else if (cycle < LAST)
            check(rst2 === 1'b0 && (cycle == 8 || sample_rst2 === 1'b0),
                  $sformatf("R4: int2 held in reset in fine integration %0d", cycle - 7));

        // SAR steps and the half-LSB step
        if (cycle >= 1 && cycle <= 6)
            check(level == 2 * (sar | (1 << (6 - cycle))),
                  $sformatf("SAR step %0d: level %0d half units, expected %0d", cycle, level,
                            2 * (sar | (1 << (6 - cycle)))));
        if (cycle == 7)
            check(level == 2 * sar + 1, $sformatf("half-LSB step: level %0d half units, expected %0d", level, 2 * sar + 1));

        // R1 and R5: the bit after integration n picks the reference of integration n + 1
        if (cycle >= 8) begin
            check(level == (last_q ? range_high : range_low),
                  $sformatf("R1: fine integration %0d at %0d half units after Q = %b, range %0d .. %0d",
                            cycle - 7, level, last_q, range_low, range_high));
            check(fvalid === 1'b1 && fbit === last_q, $sformatf("fine integration %0d: fbit or fvalid", cycle - 7));
            check(k === 6'(expected_k), $sformatf("k reads %0d, expected %0d", k, expected_k));
            if (cycle >= 9) check(half === expected_half, "half bit record");
            fine_ones += int'(last_q);
        end else begin
            check(fvalid === 1'b0, $sformatf("fvalid in integration %0d", cycle));
        end
        check(done === (cycle == LAST), $sformatf("done in integration %0d", cycle));

        // chop: one polarity a conversion, swapped in every second one when enabled
        if (cycle >= 1)
            check(sample_chop === (chop_en ? 1'(conversion % 2) : 1'b0),
                  $sformatf("chop %b in conversion %0d", sample_chop, conversion));

        if (cycle == LAST) begin
            estimate = (range_low + (range_high - range_low) * real'(fine_ones) / NFINE) / 2.0;
            result_units.push_back(estimate);
            result_k.push_back(expected_k);
            result_half.push_back(expected_half);
            results++;
            cycle = 0;
            conversion++;
            sar = 0;
            fine_ones = 0;
        end else begin
            cycle++;
        end
    endtask

    // STIMULUS
    task automatic reset_control();
        rst_n = 1'b0;
        @(posedge ph1);
        #(PERIOD / 4);
        rst_n = 1'b1;
        start_record();
        clear_results();
    endtask

    task automatic clear_results();
        result_units.delete();
        result_k.delete();
        result_half.delete();
        results = 0;
    endtask

    task automatic wait_conversions(input int count);
        int target;
        target = results + count;
        wait (results == target);
    endtask

    function automatic int floor_units(input real volts);
        real units;
        units = volts / UNIT_V + 32.0;
        return units < 0.0 ? 0 : (units >= 64.0 ? 63 : int'($floor(units)));
    endfunction

    // One conversion at vin: its coarse code, half bit and fine result against the input.
    task automatic convert(input real volts, input string name);
        real units;
        int  k_expected;
        logic half_expected;
        vin = volts;
        reset_control();
        wait_conversions(1);
        units         = volts / UNIT_V + 32.0;
        k_expected    = floor_units(volts);
        half_expected = (units - k_expected) > 0.5;
        check(result_k[0] == k_expected, $sformatf("%s: k = %0d, expected %0d", name, result_k[0], k_expected));
        check(result_half[0] == half_expected,
              $sformatf("%s: half bit %b, expected %b", name, result_half[0], half_expected));
        check($abs(result_units[0] - units) < FINE_TOL,
              $sformatf("%s: fine result %0.5f units, input %0.5f units", name, result_units[0], units));
        $display("%-24s vin = %+0.5f V  k = %2d  half = %b  result %8.4f units, input %8.4f units",
                 name, volts, result_k[0], result_half[0], result_units[0], units);
    endtask

    real reset_units;

    initial begin
        if ($test$plusargs("vcd")) begin
            $dumpfile("mocza_ctrl_tb.vcd");
            $dumpvars(0, mocza_ctrl_tb);
        end

        // SAR AND HALF-LSB STEP AT CHOSEN INPUTS
        // Each lies a quarter unit (6.25 mV) or more from every decision level, so that a model's comparator
        // offset and noise leave its codes as they are.
        convert(-0.55625, "near -70 % of full scale");
        convert(0.04375, "near +5 % of full scale");
        convert(0.48125, "near +60 % of full scale");
        convert(0.30625, "near +0.3 V");
        convert(-0.00625, "just below mid-scale");
        convert(0.01875, "above k + 0.5");

        // R5: BOTH ENDS WITH BOTH HALF BITS
        convert(-0.8, "-0.8 V (k = 0, half 0)");
        convert(-0.79375, "k = 0, half 0");
        convert(-0.78125, "k = 0, half 1");
        convert(-0.795, "-0.795 V");
        convert(0.78125, "k = 63, half 0");
        convert(0.795, "+0.795 V (k = 63, half 1)");
        convert(0.8, "+0.8 V (k = 63, half 1)");

        // TWO CONVERSIONS WITHOUT CHOPPING
        vin = -0.30625;
        reset_control();
        wait_conversions(2);
        for (int i = 0; i < 2; i++)
            check($abs(result_units[i] - (vin / UNIT_V + 32.0)) < FINE_TOL,
                  $sformatf("unchopped conversion %0d of two", i + 1));
        $display("unchopped pair           vin = %+0.5f V  results %8.4f and %8.4f units",
                 vin, result_units[0], result_units[1]);

        // CHOPPED PAIR
        chop_en = 1'b1;
        vin = 0.11875;
        reset_control();
        wait_conversions(3);
        check($abs(result_units[0] - (vin / UNIT_V + 32.0)) < FINE_TOL, "chop: first conversion of the pair");
        check($abs(result_units[1] - (-vin / UNIT_V + 32.0)) < FINE_TOL, "chop: second conversion, input swapped");
        check($abs((result_units[0] - result_units[1]) / 2.0 * UNIT_V - vin) < FINE_TOL * UNIT_V,
              "chop: pair average");
        check($abs(result_units[2] - result_units[0]) < FINE_TOL, "chop: third conversion back to the first polarity");
        $display("chopped pair             vin = %+0.5f V  results %8.4f and %8.4f units, average %+0.6f V",
                 vin, result_units[0], result_units[1], (result_units[0] - result_units[1]) / 2.0 * UNIT_V);
        chop_en = 1'b0;

        // RESET IN THE MIDDLE OF A CONVERSION
        // It falls 3.1 us into PH2 of fine cycle 700 and rises 1.5 cycles later, in PH1.
        vin = 0.20625;
        reset_control();
        chop_en = 1'b1;
        wait_conversions(1);
        repeat (700 + 8) @(negedge ph1);
        #3100;
        rst_n = 1'b0;
        #1;
        check(sel === 64'd0 && hs === 1'b0 && hi === 1'b0 && rst1 === 1'b1 && rst2 === 1'b1 && chop === 1'b0
              && fvalid === 1'b0 && done === 1'b0, "reset: outputs not at their reset levels");
        #(1.5 * PERIOD);
        check(ph1 === 1'b1, "reset released outside PH1");
        rst_n = 1'b1;
        start_record();
        clear_results();
        wait_conversions(2);
        reset_units = vin / UNIT_V + 32.0;
        check(result_k[0] == floor_units(vin), "reset: k of the conversion after the reset");
        check($abs(result_units[0] - reset_units) < FINE_TOL, "reset: fine result after the reset");
        check($abs(result_units[1] - (-vin / UNIT_V + 32.0)) < FINE_TOL, "reset: chopped conversion after the reset");
        $display("after a reset           vin = %+0.5f V  results %8.4f and %8.4f units",
                 vin, result_units[0], result_units[1]);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // A hang is a failure too.
    initial begin
        #(PERIOD * (NFINE + 8) * 32);
        $display("FAIL: the testbench timed out");
        $display("checks = %0d", checks + 1);
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule

`default_nettype wire
