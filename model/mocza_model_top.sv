// Mocza's control around the real-number model: chopped pairs at each listed input, one record line a conversion.
`timescale 1ns / 1ps
`default_nettype none

module mocza_model_top #(
    parameter int  NFINE = 2048,
    parameter real PERIOD = 19531.25                // ns, 51.2 kHz
) ();

    logic        ph1, rst_n;
    logic [63:0] sel;
    logic [5:0]  k;
    logic        hs, hi, rst1, rst2, chop, half, fbit, fvalid, done, q;
    real         vin;

    mocza_ctrl #(.NFINE(NFINE)) control (
        .ph1, .rst_n, .chop_en(1'b1), .q,
        .sel, .hs, .hi, .rst1, .rst2, .chop, .k, .half, .fbit, .fvalid, .done
    );

    mocza_analog analog (.ph1, .vin, .sel, .hs, .hi, .rst1, .rst2, .chop, .q);

    // CLOCK: PH1 is the high half
    initial begin
        ph1 = 1'b1;
        forever #(PERIOD / 2) ph1 = ~ph1;
    end

    // INPUTS AND RECORDS
    // +inputs=FILE holds one differential input a line; each is converted as a chopped pair.
    string  inputs_name, records_name;
    integer inputs, records, count, pair;
    real    level [$];
    real    value;

    initial begin
        if (!$value$plusargs("inputs=%s", inputs_name)) $fatal(1, "mocza_model_top: no +inputs=FILE");
        if (!$value$plusargs("records=%s", records_name)) $fatal(1, "mocza_model_top: no +records=FILE");
        inputs = $fopen(inputs_name, "r");
        if (inputs == 0) $fatal(1, "mocza_model_top: cannot open %0s", inputs_name);
        while (!$feof(inputs)) begin
            count = $fscanf(inputs, "%f\n", value);
            if (count != 1) $fatal(1, "mocza_model_top: %0s: a line that is not one number", inputs_name);
            level.push_back(value);
        end
        $fclose(inputs);
        if (level.size() == 0) $fatal(1, "mocza_model_top: %0s holds no input", inputs_name);
        records = $fopen(records_name, "w");
        if (records == 0) $fatal(1, "mocza_model_top: cannot write %0s", records_name);
    end

    // RESET: two cycles
    initial begin
        rst_n = 1'b0;
        vin = 0;
        #1;
        vin = level[0];
        #(2 * PERIOD);
        rst_n = 1'b1;
    end

    // RECORD OF EACH CONVERSION
    // As conv.py reads the transistor conversion: at each rising PH1, the bit applied in the integration that ended.
    // A line holds the input, k, the half bit, the chop polarity and the fine bits, first to last.
    integer taken, conversions;

    initial begin
        taken = 0;
        conversions = 0;
    end

    always @(posedge ph1) begin
        if (rst_n && fvalid) begin
            if (taken == 0) $fwrite(records, "%.9e %0d %0d %0d ", vin, k, half, chop);
            $fwrite(records, "%0d", fbit);
            taken++;
            if (done) begin
                $fwrite(records, "\n");
                if (taken != NFINE) $fatal(1, "mocza_model_top: a conversion of %0d fine bits, not %0d", taken, NFINE);
                taken = 0;
                conversions++;
                if (conversions == 2 * level.size()) begin
                    $fclose(records);
                    $finish;
                end
                if (conversions % 2 == 0) vin = level[conversions / 2];
            end
        end
    end

endmodule

`default_nettype wire
