// jinreq_model: the modulator's loop in real numbers around the product's logic.
//
// Each clock period is one modulator cycle. On the rising edge the flash compares O2 with its
// fifteen thresholds and the logic (rtl/jinreq_logic, or one 15-element DWA bank for the
// comparison) registers the code and the element selects; on the falling edge the first
// integrator takes the input and the DAC charge, and the second takes I1 and its change, each
// with its OTA's finite gain at that output level, incomplete settling and clipping. Values
// are in units of the DAC full scale (VREFP - VREFN, differential); the block figures come
// from a parameter file written by the model bench.
module jinreq_model (
    input  logic        clk,
    input  logic        rst_n,
    input  real         x,
    input  logic        force_en,
    input  logic [14:0] force_therm,
    output logic [14:0] therm,
    output logic [10:0] sel,
    output logic [3:0]  y
);
    localparam int GAIN_POINTS = 32;

    // loop coefficients and block figures, ideal unless the file says otherwise
    real k_in       = 1.0;             // Cs / Ci1
    real load1      = 38.0 / 15.0;     // (Cs + DAC + summing node) / Ci1
    real k2         = 0.75;            // Cs2 / Ci2
    real kff        = 1.5;             // Cff / Ci2
    real load2      = 2.25;            // (Cs2 + Cff + summing node) / Ci2
    real settle1    = 0.0;             // error left at the end of phase 2
    real settle2    = 0.0;
    real noise_rms  = 0.0;             // input-referred, each sample
    int  noise_seed = 1;
    int  single_bank = 0;
    real coarse_w [4];
    real fine_w   [7];
    real unit_w   [15];
    real threshold [15];
    int  points1 = 0, points2 = 0;
    real out1 [GAIN_POINTS], gain1 [GAIN_POINTS];
    real out2 [GAIN_POINTS], gain2 [GAIN_POINTS];

    real i1 = 0.0, o2 = 0.0;
    real dac;
    logic [10:0] sel_segmented;
    logic [3:0]  y_segmented;
    logic [14:0] sel_single;
    logic [3:0]  y_single;
    logic [63:0] noise_state;

    // parameter file: one "name value" pair a line
    initial begin
        string path, name;
        int    file, index, count;
        real   value;

        for (int k = 0; k < 4; k++)  coarse_w[k] = 4.0 / 15.0;
        for (int k = 0; k < 7; k++)  fine_w[k] = 1.0 / 15.0;
        for (int k = 0; k < 15; k++) unit_w[k] = 1.0 / 15.0;
        for (int k = 0; k < 15; k++) threshold[k] = 0.1 * real'(k - 7);

        if ($value$plusargs("params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "jinreq_model: cannot open %s", path);
            while (!$feof(file)) begin
                count = $fscanf(file, "%s %f\n", name, value);
                if (count != 2) $fatal(1, "jinreq_model: unreadable line in %s", path);
                if      (name == "k_in")        k_in = value;
                else if (name == "load1")       load1 = value;
                else if (name == "k2")          k2 = value;
                else if (name == "kff")         kff = value;
                else if (name == "load2")       load2 = value;
                else if (name == "settle1")     settle1 = value;
                else if (name == "settle2")     settle2 = value;
                else if (name == "noise_rms")   noise_rms = value;
                else if (name == "noise_seed")  noise_seed = int'(value);
                else if (name == "single_bank") single_bank = int'(value);
                else if ($sscanf(name, "coarse%d", index) == 1 && index >= 0 && index < 4)
                    coarse_w[index] = value;
                else if ($sscanf(name, "fine%d", index) == 1 && index >= 0 && index < 7)
                    fine_w[index] = value;
                else if ($sscanf(name, "unit%d", index) == 1 && index >= 0 && index < 15)
                    unit_w[index] = value;
                else if ($sscanf(name, "threshold%d", index) == 1 && index >= 1 && index <= 15)
                    threshold[index - 1] = value;
                else if ($sscanf(name, "out1_%d", index) == 1 && index >= 0 && index < GAIN_POINTS) begin
                    out1[index] = value;
                    if (index + 1 > points1) points1 = index + 1;
                end
                else if ($sscanf(name, "gain1_%d", index) == 1 && index >= 0 && index < GAIN_POINTS)
                    gain1[index] = value;
                else if ($sscanf(name, "out2_%d", index) == 1 && index >= 0 && index < GAIN_POINTS) begin
                    out2[index] = value;
                    if (index + 1 > points2) points2 = index + 1;
                end
                else if ($sscanf(name, "gain2_%d", index) == 1 && index >= 0 && index < GAIN_POINTS)
                    gain2[index] = value;
                else $fatal(1, "jinreq_model: unknown parameter %s", name);
            end
            $fclose(file);
        end
        noise_state = 64'h9E3779B97F4A7C15 ^ 64'(noise_seed);
    end

    // OTA gain at an output level: linear in dB between the bench's points, infinite without them
    function automatic real gain_at(input real out, input int points, input real outs [GAIN_POINTS],
                                    input real gains [GAIN_POINTS]);
        real t;
        if (points == 0) return 1.0e12;
        if (out <= outs[0]) return 10.0 ** (gains[0] / 20.0);
        for (int k = 1; k < points; k++) begin
            if (out <= outs[k]) begin
                t = (out - outs[k - 1]) / (outs[k] - outs[k - 1]);
                return 10.0 ** ((gains[k - 1] + t * (gains[k] - gains[k - 1])) / 20.0);
            end
        end
        return 10.0 ** (gains[points - 1] / 20.0);
    endfunction

    function automatic real clip(input real out, input int points, input real outs [GAIN_POINTS]);
        if (points == 0) return out;
        if (out < outs[0]) return outs[0];
        if (out > outs[points - 1]) return outs[points - 1];
        return out;
    endfunction

    // one Gaussian draw: xorshift64 and Box-Muller
    function automatic real uniform();
        noise_state ^= noise_state << 13;
        noise_state ^= noise_state >> 7;
        noise_state ^= noise_state << 17;
        return (real'(noise_state[63:11]) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real u1, u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // flash, or the test's codes
    logic [14:0] flash;
    always_comb begin
        for (int k = 0; k < 15; k++) flash[k] = (o2 > threshold[k]);
    end
    assign therm = force_en ? force_therm : flash;

    // logic
    jinreq_logic u_logic (.clk(clk), .rst_n(rst_n), .therm(therm), .sel(sel_segmented), .y(y_segmented));

    logic [3:0] y_count;
    therm2bin #(.N(15)) u_count (.therm(therm), .y(y_count));
    dwa #(.K(15)) u_single (.clk(clk), .rst_n(rst_n), .code(y_count), .sel(sel_single));
    logic [14:0] single_q;
    always_ff @(posedge clk) begin
        single_q <= sel_single;
        y_single <= y_count;
    end

    assign sel = sel_segmented;
    assign y   = single_bank != 0 ? y_single : y_segmented;

    // DAC: a selected element adds its weight, the others subtract theirs
    always_comb begin
        dac = 0.0;
        if (single_bank != 0) begin
            for (int k = 0; k < 15; k++) dac += single_q[k] ? unit_w[k] : -unit_w[k];
        end else begin
            for (int k = 0; k < 4; k++) dac += sel_segmented[k] ? coarse_w[k] : -coarse_w[k];
            for (int k = 0; k < 7; k++) dac += sel_segmented[4 + k] ? fine_w[k] : -fine_w[k];
        end
    end

    // phase 2: both integrators
    always @(negedge clk) begin
        real a1, a2, target1, target2, i1_next, sample;

        sample = x + noise_rms * gaussian();

        a1 = gain_at(i1, points1, out1, gain1);
        target1 = i1 * (1.0 - load1 / a1) + (k_in * sample - dac) * (1.0 - (1.0 + load1) / a1);
        i1_next = clip(target1 - settle1 * (target1 - i1), points1, out1);

        a2 = gain_at(o2, points2, out2, gain2);
        target2 = o2 * (1.0 - load2 / a2) + (k2 * i1 + kff * (i1_next - i1)) * (1.0 - (1.0 + load2) / a2);
        o2 = clip(target2 - settle2 * (target2 - o2), points2, out2);
        i1 = i1_next;
    end
endmodule
