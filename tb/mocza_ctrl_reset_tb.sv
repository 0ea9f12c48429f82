// Reset testbench of the conversion control: no output may be unknown from the first reset on.
`timescale 1ns / 1ps
`default_nettype none

module mocza_ctrl_reset_tb;

    localparam int      NFINE  = 2048;
    localparam realtime PERIOD = 19531.25;

    logic        ph1 = 1'b0;
    logic        rst_n = 1'bx;                  // power-up: nothing driven yet
    logic        chop_en = 1'bx;
    logic        q_unknown = 1'b1;              // the comparator is unknown until its first strobe after reset
    logic        q_model, q;
    real         vin = 0.31;
    logic [63:0] sel;
    logic        hs, hi, rst1, rst2, chop, half, fbit, fvalid, done;
    logic [5:0]  k;

    assign q = q_unknown ? 1'bx : q_model;

    mocza_ctrl #(.NFINE(NFINE)) control (
        .ph1, .rst_n, .chop_en, .q, .sel, .hs, .hi, .rst1, .rst2, .chop, .k, .half, .fbit, .fvalid, .done
    );

    mocza_analog analog (.ph1, .vin, .sel, .hs, .hi, .rst1, .rst2, .chop, .q(q_model));

    initial forever begin
        #(PERIOD / 2) ph1 = 1'b1;
        #(PERIOD / 2) ph1 = 1'b0;
    end

    // UNKNOWN OUTPUTS
    logic armed = 1'b0;                         // set just after the first reset edge
    int   failures = 0;
    int   checks = 0;

    task automatic judge(input string when);
        checks++;
        if ($isunknown({sel, hs, hi, rst1, rst2, chop, k, half, fbit, fvalid, done})) begin
            failures++;
            if (failures <= 20)
                $display("FAIL at %0.3f us (%s): sel %h hs %b hi %b rst1 %b rst2 %b chop %b k %b half %b fbit %b fvalid %b done %b",
                         $realtime / 1000.0, when, sel, hs, hi, rst1, rst2, chop, k, half, fbit, fvalid, done);
        end
    endtask

    always @(sel or hs or hi or rst1 or rst2 or chop or k or half or fbit or fvalid or done)
        if (armed) #0 judge("output change");
    always @(ph1) if (armed) #1 judge("PH1 edge");

    // SEQUENCE
    initial begin
        // reset falls in the middle of PH2 with Q and the chop enable unknown
        #(PERIOD * 2.3);
        rst_n = 1'b0;
        #0.001;
        armed = 1'b1;
        judge("reset asserted");
        #(PERIOD * 3);
        chop_en = 1'b1;
        #(PERIOD * 0.3);
        rst_n = 1'b1;
        @(posedge ph1);
        #100 q_unknown = 1'b0;

        // two conversions, then a reset in fine cycle 300 with Q unknown again
        repeat (2 * (NFINE + 8) + 300) @(negedge ph1);
        #4000;
        rst_n = 1'b0;
        q_unknown = 1'b1;
        #1 judge("second reset");
        #(PERIOD * 2);
        rst_n = 1'b1;
        @(posedge ph1);
        #100 q_unknown = 1'b0;
        repeat (NFINE + 20) @(negedge ph1);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

`default_nettype wire
