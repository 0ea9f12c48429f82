// Ideal analog path that the real-number model replaces: ideal units, ideal integrators and an ideal comparator.
`timescale 1ns / 1ps
`default_nettype none

module mocza_analog (
    input  wire logic        ph1,               // sampling phase from the bench's clock; the control registers on it
    input  wire real         vin,               // differential input in volts
    input  wire logic [63:0] sel,
    input  wire logic        hs, hi, rst1, rst2, chop,
    output logic             q                  // comparator decision, held for the cycle after each strobe
);

    localparam real     UNIT_V    = 0.025;      // one unit of 64 over the 1.6 V span
    localparam realtime GAP_NS    = 10.0;       // PH2 rises one non-overlap gap after PH1 falls
    localparam realtime STROBE_NS = 9745.0;     // PH2 ends 20 ns before PH1 rises at 51.2 kHz

    real  held_vin;                             // input on the units at the end of sampling
    logic held_hs;                              // half unit level at the end of sampling
    real  int1, int2;

    initial begin
        held_vin = 0.0;
        held_hs  = 1'b0;
        int1     = 0.0;
        int2     = 0.0;
        q        = 1'b0;
    end

    // SAMPLING
    always @(ph1 or vin or chop or hs or rst1) begin
        if (ph1) begin
            held_vin = chop ? -vin : vin;
            held_hs  = hs;
            if (rst1) int1 = 0.0;
        end
    end

    always @(rst2) if (rst2) int2 = 0.0;

    // INTEGRATION
    function automatic real level(input logic [63:0] units, input logic high, input logic low);
        int count = 0;
        for (int i = 0; i < 64; i++) count += int'(units[i]);
        return (count - 32) * UNIT_V + (real'(int'(high)) - real'(int'(low))) * UNIT_V / 2.0;
    endfunction

    always @(negedge ph1) begin
        #(GAP_NS);
        if (!rst2) int2 = int2 + int1;
        int1 = int1 + held_vin - level(sel, hi, held_hs);
    end

    // STROBE
    // The adder weighs int1 twice as much as int2, so the noise transfer is (1 - 1/z)^2.
    always @(negedge ph1) begin
        #(STROBE_NS);
        q = (2.0 * int1 + int2) > 0.0;
    end

endmodule

`default_nettype wire
