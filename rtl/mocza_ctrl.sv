// Conversion control of the Mocza zoom ADC: coarse SAR, half-LSB step, fine feedback and chop sequencing.
`timescale 1ns / 1ps
`default_nettype none

module mocza_ctrl #(
    parameter int NFINE = 2048                  // fine cycles of one conversion
) (
    input  wire logic        ph1,               // sampling phase; registers take its falling edge
    input  wire logic        rst_n,
    input  wire logic        chop_en,           // chopped pairs: the input is swapped in every second conversion
    input  wire logic        q,                 // comparator, held for the cycle after each strobe
    output logic [63:0]      sel,               // unit i of the P half at VREFP in this integration
    output logic             hs,                // half unit level in the next sampling phase
    output logic             hi,                // half unit level in this integration
    output logic             rst1,              // clear int1 in the next sampling phase
    output logic             rst2,              // hold int2 in reset
    output logic             chop,
    output logic [5:0]       k,                 // coarse code
    output logic             half,              // half-LSB decision
    output logic             fbit,              // fine feedback bit of this integration
    output logic             fvalid,            // this integration is a fine cycle
    output logic             done               // this integration is the last of a conversion
);

    localparam int LAST = 7 + NFINE;            // last fine integration
    localparam int CW = $clog2(LAST + 1);

    // Outputs change only as PH1 falls, half a cycle after the strobe: the sampling switches are open, and every
    // select line settles in the non-overlap gap before PH2 closes the reference switches. Q is taken as PH1 rises,
    // one non-overlap gap after the strobe and half a cycle before the comparator resets, so its reset edge never
    // meets the registers.

    // STATE
    logic [CW-1:0] cycle;
    logic [6:0]    units;                       // units at VREFP in the P half during this integration
    logic [5:0]    sar;
    logic          range_low;                   // fine range uses the bottom-end half unit
    logic          range_high;                  // fine range uses the top-end half unit
    logic [6:0]    level_low;                   // fine range, in units
    logic [6:0]    level_high;

    // COMPARATOR DECISION
    logic decision;                             // Q of the strobe that ended the last integration

    always_ff @(posedge ph1 or negedge rst_n) begin
        if (!rst_n) decision <= 1'b0;
        else        decision <= q;
    end

    // SAR TRIAL
    logic [2:0] tried_bit;                      // bit whose trial ended at this edge (cycles 2 .. 7)
    logic [2:0] trial_bit;                      // bit tried in this integration (cycles 1 .. 6)
    logic [5:0] decided;
    logic [5:0] trial;

    assign tried_bit = 3'(7 - int'(cycle));
    assign trial_bit = 3'(6 - int'(cycle));
    assign decided   = (cycle >= CW'(2) && cycle <= CW'(7)) ? (sar | (6'(decision) << tried_bit)) : sar;
    assign trial     = decided | (6'd1 << trial_bit);

    // FINE RANGE FROM THE HALF BIT
    logic       end_low, end_high;
    logic [6:0] range_lo_units, range_hi_units;

    assign end_low  = (k == 6'd0) && !decision;
    assign end_high = (k == 6'd63) && decision;
    always_comb begin
        if (end_low) begin
            range_lo_units = 7'd0;
            range_hi_units = 7'd2;
        end else if (end_high) begin
            range_lo_units = 7'd62;
            range_hi_units = 7'd64;
        end else if (decision) begin
            range_lo_units = {1'b0, k};
            range_hi_units = {1'b0, k} + 7'd2;
        end else begin
            range_lo_units = {1'b0, k} - 7'd1;
            range_hi_units = {1'b0, k} + 7'd1;
        end
    end

    function automatic logic [63:0] thermometer(input logic [6:0] count);
        logic [63:0] ones;
        for (int i = 0; i < 64; i++) ones[i] = (7'(i) < count);
        return ones;
    endfunction

    assign sel = thermometer(units);

    // SEQUENCE
    always_ff @(negedge ph1 or negedge rst_n) begin
        if (!rst_n) begin
            cycle      <= '0;
            sar        <= '0;
            k          <= '0;
            half       <= 1'b0;
            range_low  <= 1'b0;
            range_high <= 1'b0;
            level_low  <= '0;
            level_high <= '0;
            units      <= '0;
            hs         <= 1'b0;
            hi         <= 1'b0;
            rst1       <= 1'b1;
            rst2       <= 1'b1;
            chop       <= 1'b0;
            fbit       <= 1'b0;
            fvalid     <= 1'b0;
            done       <= 1'b0;
        end else begin
            done <= 1'b0;
            if (cycle == CW'(0)) begin
                // reset cycle: both integrators cleared
                units      <= 7'd32;
                hs     <= 1'b0;
                hi     <= 1'b0;
                rst1   <= 1'b1;
                rst2   <= 1'b1;
                fvalid <= 1'b0;
                sar    <= '0;
                cycle  <= cycle + CW'(1);
            end else if (cycle <= CW'(6)) begin
                // coarse SAR: int1 cleared before every trial
                sar   <= decided;
                units      <= {1'b0, trial};
                rst1  <= 1'b1;
                cycle <= cycle + CW'(1);
            end else if (cycle == CW'(7)) begin
                // half-LSB step: level k + 0.5
                k     <= decided;
                units      <= {1'b0, decided};
                hi    <= 1'b1;
                // The half bit is not known yet, so the next sampling level is chosen to serve both ranges:
                // at k = 0 either HI = 0 (half unit taken) or HI = 1 (no net charge) follows.
                hs    <= (decided == 6'd0);
                rst1  <= 1'b1;
                cycle <= cycle + CW'(1);
            end else if (cycle == CW'(8)) begin
                // fine cycle 1: the half bit picks the range and is the first feedback bit
                half       <= decision;
                range_low  <= end_low;
                range_high <= end_high;
                level_low  <= range_lo_units;
                level_high <= range_hi_units;
                units      <= decision ? range_hi_units : range_lo_units;
                hi         <= (k == 6'd0) ? decision : end_high;
                hs         <= end_low;
                rst1       <= 1'b0;
                rst2       <= 1'b0;
                fbit       <= decision;
                fvalid     <= 1'b1;
                cycle      <= cycle + CW'(1);
            end else begin
                // fine cycles 2 .. N
                units  <= decision ? level_high : level_low;
                hi     <= range_high;
                hs     <= range_low;
                fbit   <= decision;
                fvalid <= 1'b1;
                if (cycle == CW'(LAST)) begin
                    // The next edge starts the reset cycle of the next conversion.
                    cycle <= '0;
                    done  <= 1'b1;
                    rst1  <= 1'b1;
                    rst2  <= 1'b1;
                    hs    <= 1'b0;
                    if (chop_en) chop <= !chop;
                end else begin
                    cycle <= cycle + CW'(1);
                end
            end
        end
    end

endmodule

`default_nettype wire
