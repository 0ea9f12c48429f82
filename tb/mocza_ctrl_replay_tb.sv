// Drives the co-simulation wrapper as a conversion deck does, live from time zero or restarted from a checkpoint.
`timescale 1ns / 1ps
`default_nettype none

module mocza_ctrl_replay_tb;

    localparam longint PERIOD = 64'd19531250;   // ps, 51.2 kHz
    localparam longint STROBE = 64'd100000;     // Q changes this long before PH1 rises
    localparam longint RELEASE = 2 * PERIOD + 64'd5000;
    localparam longint PHASE = 64'd2000000;     // checkpoints sit 2 us into PH1
    localparam longint STOP = 64'd2707031250;   // one conversion of 128 fine cycles, as the deck runs it

    logic [3:0]  din;
    logic [31:0] sel_high, sel_low;
    logic [14:0] record;
    logic        live;
    longint      offset;
    int          checkpoint, handle;
    string       log_name;

    mocza_ctrl_cosim #(.NFINE(128)) dut (.din, .sel_high, .sel_low, .record, .live);

    // STIMULUS AT AN ABSOLUTE TIME
    // Q follows a fixed pseudo-random sequence, one decision a cycle, so that both fine levels and every SAR path
    // are taken.
    function automatic logic decision(longint number);
        longint mixed = (number * 64'd2654435761) ^ (number >> 3);
        return mixed[9];
    endfunction

    function automatic logic [3:0] pins(longint moment);
        logic rst_n, ph1, q;
        rst_n = moment >= RELEASE;
        ph1 = (moment % PERIOD) < PERIOD / 2;
        q = decision((moment + STROBE) / PERIOD);
        return {rst_n, 1'b0, q, ph1};
    endfunction

    function automatic longint next_change(longint moment);
        longint cycle, best, candidates[4];
        cycle = moment / PERIOD;
        candidates[0] = (cycle + 1) * PERIOD;
        candidates[1] = cycle * PERIOD + PERIOD / 2;
        candidates[2] = (cycle + 1) * PERIOD - STROBE;
        candidates[3] = RELEASE;
        best = (cycle + 2) * PERIOD;
        foreach (candidates[i]) if (candidates[i] > moment && candidates[i] < best) best = candidates[i];
        return best;
    endfunction

    function automatic longint now_ps();
        return longint'($realtime * 1000.0) + offset;
    endfunction

    // RUN
    // With +checkpoint:N the run starts at checkpoint N; the wrapper takes the replay file from +replay:FILE. Digital
    // nodes start at zero and the pins reach the wrapper 1 ns later, as through the deck's bridges.
    initial begin
        if (!$value$plusargs("log:%s", log_name)) $fatal(1, "no +log:FILE");
        offset = 0;
        if ($value$plusargs("checkpoint:%d", checkpoint)) offset = checkpoint * PERIOD + PHASE;
        handle = $fopen(log_name, "w");
        din = 4'b0000;
        if (offset != 0) #1ns;
        din = pins(now_ps());
        while (now_ps() < STOP) begin
            #((next_change(now_ps()) - now_ps()) * 1ps);
            din = pins(now_ps());
        end
        $fclose(handle);
        $finish;
    end

    always @(din, sel_high, sel_low, record, live)
        if (handle) $fdisplay(handle, "%0d %h %h %h %h %b", now_ps(), din, sel_high, sel_low, record, live);

endmodule

`default_nettype wire
