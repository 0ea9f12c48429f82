// Real-number model of Mocza's analog path: DAC halves, int1, int2, adder and comparator, one step a clock phase.
`timescale 1ns / 1ps
`default_nettype none

module mocza_analog #(
    parameter string PARAMS = "mocza_params.txt",   // +params=FILE overrides
    parameter int    SEED = 1                       // +seed=N overrides
) (
    input  wire logic        ph1,     // sampling phase from the bench's clock; the control registers on it
    input  wire real         vin,     // differential input in volts (common mode is not modelled)
    input  wire logic [63:0] sel,     // from mocza_ctrl
    input  wire logic        hs, hi, rst1, rst2, chop,
    output logic             q        // comparator decision, held for the cycle after each strobe
);

    // Each parameter is read from the file written by model/params.py; the comment names the simulation that gives it.

    // REFERENCES AND INPUT (corner parameters of the bench)
    real vrefp, vrefn;                  // bench references
    real vcm;                           // input common mode, (vrefp + vrefn) / 2

    // DAC (params.py, operating point of the sample's deck: each cap_cmim core after op)
    real unit_p [64];                   // P half units, F
    real unit_n [64];                   // N half units, F
    real half_p, half_n;                // half units, F
    real top_parasitic;                 // summing-node wire load per half, F (the netlists' cparasitic values)

    // INT1 (params.py: capacitors after op, gain curve and settling from int1's own transients)
    real ci_p, ci_n;                    // integrating capacitors, F
    real cm_load;                       // common-mode capacitors on each summing node, F
    int  gain_points;
    real gain_level [32];               // differential output, V
    real gain_value [32];               // DC gain there, V/V
    real swing1_low, swing1_high;       // differential output that int1 reaches, V
    real settle_error;                  // share of a step left at the strobe

    // INT2 AND ADDER (params.py: capacitors after op)
    real gain2;                         // Cs2 / Ci2
    real swing2;                        // differential output limit, V
    real add1, add2;                    // adder weights of int1 and int2 at the comparator input

    // COMPARATOR AND NOISE (params.py: null search of the sample's comparator; .noise of int1 and the switches)
    real comp_offset;                   // at the comparator input, V
    real comp_noise;                    // rms at the comparator input, V
    real input_noise;                   // rms per integration referred to the differential input, V
    real gap;                           // non-overlap gap, s (clkgen)

    // PARAMETER FILE
    string file_name;
    integer seed;

    task automatic read_parameters();
        integer handle, count, index;
        reg [8*24-1:0] name;
        real value;
        int units_p, units_n, required;
        units_p = 0; units_n = 0; required = 0; gain_points = 0;
        handle = $fopen(file_name, "r");
        if (handle == 0) $fatal(1, "mocza_analog: cannot open the parameter file %0s", file_name);
        while (!$feof(handle)) begin
            count = $fscanf(handle, "%s %d %f\n", name, index, value);
            if (count != 3) $fatal(1, "mocza_analog: %0s: a line that is not 'name index value'", file_name);
            case (name)
                "vrefp":         begin vrefp = value; required++; end
                "vrefn":         begin vrefn = value; required++; end
                "unit_p":        begin unit_p[index] = value; units_p++; end
                "unit_n":        begin unit_n[index] = value; units_n++; end
                "half_p":        begin half_p = value; required++; end
                "half_n":        begin half_n = value; required++; end
                "top_parasitic": begin top_parasitic = value; required++; end
                "ci_p":          begin ci_p = value; required++; end
                "ci_n":          begin ci_n = value; required++; end
                "cm_load":       begin cm_load = value; required++; end
                "gain_level":    begin gain_level[index] = value; gain_points++; end
                "gain_value":    gain_value[index] = value;
                "swing1_low":    begin swing1_low = value; required++; end
                "swing1_high":   begin swing1_high = value; required++; end
                "settle_error":  begin settle_error = value; required++; end
                "gain2":         begin gain2 = value; required++; end
                "swing2":        begin swing2 = value; required++; end
                "add1":          begin add1 = value; required++; end
                "add2":          begin add2 = value; required++; end
                "comp_offset":   begin comp_offset = value; required++; end
                "comp_noise":    begin comp_noise = value; required++; end
                "input_noise":   begin input_noise = value; required++; end
                "gap":           begin gap = value; required++; end
                default: $fatal(1, "mocza_analog: %0s: unknown parameter %0s", file_name, name);
            endcase
        end
        $fclose(handle);
        if (units_p != 64 || units_n != 64 || required != 19 || gain_points < 2)
            $fatal(1, "mocza_analog: %0s: %0d + %0d units, %0d of 19 scalars, %0d gain points",
                   file_name, units_p, units_n, required, gain_points);
        vcm = (vrefp + vrefn) / 2;
    endtask

    initial begin
        if (!$value$plusargs("params=%s", file_name)) file_name = PARAMS;
        if (!$value$plusargs("seed=%d", seed)) seed = SEED;
        read_parameters();
    end

    // GAUSSIAN DRAWS (Box-Muller on the seeded $random)
    function automatic real uniform();
        return ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    endfunction

    function automatic real gauss();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
    endfunction

    // INT1 GAIN AT AN OUTPUT LEVEL (linear between the simulated points, held beyond them)
    function automatic real gain_at(input real level);
        if (level <= gain_level[0]) return gain_value[0];
        for (int i = 1; i < gain_points; i++)
            if (level <= gain_level[i])
                return gain_value[i - 1] + (gain_value[i] - gain_value[i - 1])
                       * (level - gain_level[i - 1]) / (gain_level[i] - gain_level[i - 1]);
        return gain_value[gain_points - 1];
    endfunction

    function automatic real clip(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    // STATE
    // x_p, x_n: voltage across each half's Ci, which PH1 keeps while the summing node is reset;
    // int1_out: differential output in PH2; int2_out: differential output of int2, held in PH2.
    real x_p, x_n, int1_out, int2_out, int1_sampled;
    real sample_p, sample_n;            // bottom-plate levels sampled in PH1
    logic half_sampled;                 // HS during the sampling phase
    real high_time;                     // measured PH1 length, s
    realtime rose;

    initial begin
        x_p = 0; x_n = 0; int1_out = 0; int2_out = 0; int1_sampled = 0;
        sample_p = 0; sample_n = 0; half_sampled = 0; q = 1'b0;
        high_time = 9.765625e-6; rose = 0;
    end

    always @(posedge ph1) rose = $realtime;

    // PH1 ENDS: SAMPLE, CLEAR INT1, INTEGRATE INT2
    // Read as PH1 falls, before the control's registers change: HS, CHOP and RST1 are those held in the sampling phase.
    real noise, vin_p, vin_n;
    always @(negedge ph1) begin
        if (rose > 0) high_time = ($realtime - rose) * 1e-9;
        noise = input_noise > 0 ? input_noise * gauss() : 0.0;
        vin_p = chop ? vcm - (vin + noise) / 2 : vcm + (vin + noise) / 2;
        vin_n = chop ? vcm + (vin + noise) / 2 : vcm - (vin + noise) / 2;
        sample_p = vin_p;
        sample_n = vin_n;
        half_sampled = hs;
        if (rst1) begin
            x_p = 0;
            x_n = 0;
        end
        if (rst2) int2_out = 0;
        else int2_out = clip(int2_out + gain2 * int1_sampled, -swing2, swing2);

        // PH2: the select lines have settled in the gap
        #(gap * 1e9);
        integrate();
        if (rst2) int2_out = 0;

        // STROBE as CLK rises, one gap before PH1
        #((high_time - 2 * gap) * 1e9);
        int1_sampled = int1_out;
        q = (add1 * int1_out + add2 * int2_out + comp_offset + (comp_noise > 0 ? comp_noise * gauss() : 0.0)) > 0;
    end

    // UNITS AT THE RAILS
    // Sums of C x rail over the units for a select word; the fine cycles alternate between two words, kept here.
    logic [63:0] word_new, word_old;
    real         rails_p_new, rails_n_new, rails_p_old, rails_n_old;
    real         total_p, total_n;

    initial begin
        word_new = 'x;
        word_old = 'x;
    end

    task automatic selected(output real sum_p, output real sum_n);
        if (sel === word_new) begin
            sum_p = rails_p_new;
            sum_n = rails_n_new;
        end else if (sel === word_old) begin
            sum_p = rails_p_old;
            sum_n = rails_n_old;
        end else begin
            sum_p = 0;
            sum_n = 0;
            total_p = 0;
            total_n = 0;
            for (int i = 0; i < 64; i++) begin
                sum_p += unit_p[i] * (sel[i] ? vrefp : vrefn);
                sum_n += unit_n[i] * (sel[i] ? vrefn : vrefp);
                total_p += unit_p[i];
                total_n += unit_n[i];
            end
            word_old = word_new;
            rails_p_old = rails_p_new;
            rails_n_old = rails_n_new;
            word_new = sel;
            rails_p_new = sum_p;
            rails_n_new = sum_n;
        end
    endtask

    // PH2: CHARGE OF EACH HALF INTO ITS CI
    // Each unit moves C (rail - sampled input) onto its summing node; the N half takes ~SEL, and its half unit
    // takes HS and HI with VREFP and VREFN exchanged. With finite gain A the summing node ends at -out / A,
    // which leaves (Cs + Ccm + Cpar) out / A on it: Ci x = Ci x0 - Q - (Cs + Cx) out / A.
    task automatic integrate();
        real charge_p, charge_n, cs_p, cs_n, gain, start_p, start_n, final_p, final_n, middle, difference;
        selected(charge_p, charge_n);
        cs_p = half_p + total_p;
        cs_n = half_n + total_n;
        charge_p += -total_p * sample_p;
        charge_n += -total_n * sample_n;
        charge_p += half_p * ((hi ? vrefp : vrefn) - (half_sampled ? vrefp : vrefn));
        charge_n += half_n * ((hi ? vrefn : vrefp) - (half_sampled ? vrefn : vrefp));

        gain = gain_at(x_p - x_n);
        start_p = x_p;
        start_n = x_n;
        final_p = (x_p - charge_p / ci_p) / (1 + (cs_p + cm_load + top_parasitic) / (gain * ci_p));
        final_n = (x_n - charge_n / ci_n) / (1 + (cs_n + cm_load + top_parasitic) / (gain * ci_n));

        // unsettled share of the step, then the output's reach
        x_p = final_p - settle_error * (final_p - start_p);
        x_n = final_n - settle_error * (final_n - start_n);
        middle = (x_p + x_n) / 2;
        difference = clip(x_p - x_n, swing1_low, swing1_high);
        x_p = middle + difference / 2;
        x_n = middle - difference / 2;
        int1_out = (x_p - x_n) * (1 - 1 / gain);
    endtask

endmodule

`default_nettype wire
