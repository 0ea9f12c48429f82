// Mocza conversion control with its ports packed into vectors of at most 32 bits, for ngspice's d_cosim.
`timescale 1ns / 1ps
`default_nettype none

module mocza_ctrl_cosim #(
    parameter int NFINE = 2048,
    parameter int SETTLE_PS = 10000             // bridges' delay and the first steps after a restart
) (
    input  wire logic [3:0]  din,               // rst_n chop_en q ph1
    output wire logic [31:0] sel_high,          // sel[63:32]
    output wire logic [31:0] sel_low,           // sel[31:0]
    output wire logic [14:0] record,            // hs hi rst1 rst2 chop k[5:0] half fbit fvalid done
    output wire logic        live               // the control takes its inputs from the pins
);

    // The Icarus shim of ngspice 45 reads each port as one 32-bit word, so no port is wider.

    logic [63:0] sel;
    logic [5:0]  k;
    logic        hs, hi, rst1, rst2, chop, half, fbit, fvalid, done;
    logic [3:0]  taken;                         // inputs as the control sees them

    mocza_ctrl #(.NFINE(NFINE)) control (
        .ph1(taken[0]), .rst_n(taken[3]), .chop_en(taken[2]), .q(taken[1]),
        .sel, .hs, .hi, .rst1, .rst2, .chop, .k, .half, .fbit, .fvalid, .done
    );

    // RESTART FROM A CHECKPOINT (SIMULATION ONLY)
    // With +replay:FILE the control is brought to a checkpoint's state before the run takes its pins: the inputs
    // that it took up to the checkpoint are replayed one a picosecond, and its outputs are held at the
    // checkpoint's values meanwhile. XSPICE starts every digital node at zero and the bridges pass the pins'
    // levels only after their delay, so each pin is taken once it has been seen at its last replayed level after
    // SETTLE_PS. FILE holds the held outputs (three hex words), the count of replayed inputs and the inputs in hex.

    logic [3:0]  replayed;
    logic [3:0]  connected;
    logic        holding;
    logic [31:0] held_high, held_low;
    logic [14:0] held_record;
    logic [14:0] outputs;

    for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : pins
        assign taken[bit_index] = connected[bit_index] ? din[bit_index] : replayed[bit_index];
    end

    initial begin
        string file;
        int         handle, count;
        logic [3:0] value;

        replayed  = 4'b0000;
        connected = 4'b1111;
        holding   = 1'b0;
        if ($value$plusargs("replay:%s", file)) begin
            connected = 4'b0000;
            holding   = 1'b1;
            handle = $fopen(file, "r");
            if (handle == 0) $fatal(1, "replay: cannot open %0s", file);
            if ($fscanf(handle, "%h %h %h %d", held_high, held_low, held_record, count) != 4)
                $fatal(1, "replay: %0s does not start with three outputs and a count", file);
            for (int step = 0; step < count; step++) begin
                if ($fscanf(handle, "%h", value) != 1)
                    $fatal(1, "replay: %0s ends after %0d of %0d inputs", file, step, count);
                #1ps replayed = value;
            end
            $fclose(handle);
            #1ps;
            if ({sel, outputs} != {held_high, held_low, held_record})
                $display("replay: the control's outputs %h %h %h differ from the checkpoint's %h %h %h",
                         sel[63:32], sel[31:0], outputs, held_high, held_low, held_record);
            holding = 1'b0;

            #(SETTLE_PS * 1ps);
            fork
                begin wait (din[0] === replayed[0]); connected[0] = 1'b1; end
                begin wait (din[1] === replayed[1]); connected[1] = 1'b1; end
                begin wait (din[2] === replayed[2]); connected[2] = 1'b1; end
                begin wait (din[3] === replayed[3]); connected[3] = 1'b1; end
            join_none
        end
    end

    assign outputs  = {hs, hi, rst1, rst2, chop, k, half, fbit, fvalid, done};
    assign sel_high = holding ? held_high : sel[63:32];
    assign sel_low  = holding ? held_low : sel[31:0];
    assign record   = holding ? held_record : outputs;
    assign live     = &connected;

endmodule

`default_nettype wire
