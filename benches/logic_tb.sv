// logic_tb: the logic in the model's loop and on forced codes
module logic_tb;
    localparam int  STRETCH   = 18432;             // cycles of each kind
    localparam int  DC_LEVELS = 9;
    localparam real TONE      = 0.7;               // about -3 dBFS
    localparam real TONE_FREQ = 37.0 / 8192.0;     // cycles per clock period
    localparam int  PULSE_GAP = 2048;              // one reset pulse in each such stretch

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    real         x = 0.0;
    logic        force_en = 1'b0;
    logic [14:0] force_therm = '0;
    logic [14:0] therm;
    logic [10:0] sel;
    logic [3:0]  y;

    jinreq_model u_model (.clk(clk), .rst_n(rst_n), .x(x), .force_en(force_en),
                          .force_therm(force_therm), .therm(therm), .sel(sel), .y(y));

    int          file;
    int          rows = 0;
    logic [31:0] seed;
    int          pulse_left;
    real         levels [DC_LEVELS] = '{-0.8, -0.55, -0.3, -0.1, 0.0, 0.1, 0.3, 0.55, 0.8};

    function automatic logic [31:0] draw();
        seed ^= seed << 13;
        seed ^= seed >> 17;
        seed ^= seed << 5;
        return seed;
    endfunction

    function automatic logic [14:0] thermometer(input int code);
        return 15'((32'd1 << code) - 1);
    endfunction

    // one comparator out of order, a one above the first zero or a zero below the top one
    function automatic logic [14:0] bubble(input int code);
        logic [14:0] t;
        int          places [4];
        int          count;
        int          p;
        t = thermometer(code);
        count = 0;
        if (code + 1 <= 14) places[count++] = code + 1;
        if (code + 2 <= 14) places[count++] = code + 2;
        if (code - 2 >= 0)  places[count++] = code - 2;
        if (code - 3 >= 0)  places[count++] = code - 3;
        p = places[int'(draw() % 32'(count))];
        t[p] = ~t[p];
        return t;
    endfunction

    // a pulse of 1 to 4 cycles at a drawn place in each PULSE_GAP cycles
    function automatic logic reset_at(input int n);
        if (n % PULSE_GAP == 0) pulse_left = -(PULSE_GAP / 2 + int'(draw() % 512));
        if (pulse_left < 0) begin
            pulse_left++;
            if (pulse_left == 0) pulse_left = 1 + int'(draw() % 4);
        end
        if (pulse_left > 0) begin
            pulse_left--;
            return 1'b1;
        end
        return 1'b0;
    endfunction

    // Inputs change mid phase 2. The logic's inputs are read just before the rising edge and its
    // outputs just after it. With force_en high the logic sees force_therm, and that is dumped.
    task automatic cycle(input string kind, input logic reset, input logic forced,
                         input logic [14:0] code, input real level);
        logic        rst_seen;
        logic [14:0] therm_seen;
        rst_n = !reset;
        force_en = forced;
        force_therm = code;
        x = level;
        #2;
        rst_seen = rst_n;
        therm_seen = force_en ? force_therm : therm;
        clk = 1'b1;
        #2;
        $fdisplay(file, "%s %b %04h %03h %h", kind, rst_seen, therm_seen, sel, y);
        rows++;
        #3 clk = 1'b0;
        #3;
    endtask

    initial begin
        string path;
        int    code, hold, step;
        logic  up;

        if (!$value$plusargs("dump=%s", path)) $fatal(1, "logic_tb: +dump=FILE needed");
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "logic_tb: cannot write %s", path);
        pulse_left = 0;

        // model loop, tone, after a power-up reset
        seed = 32'h1234_5678;
        for (int n = 0; n < STRETCH; n++)
            cycle("tone", reset_at(n) || n < 4, 1'b0, '0,
                  TONE * $sin(6.283185307179586 * TONE_FREQ * real'(n)));

        // model loop, DC levels
        seed = 32'h2468_ace1;
        for (int n = 0; n < STRETCH; n++)
            cycle("dc", reset_at(n), 1'b0, '0, levels[n / (STRETCH / DC_LEVELS)]);

        // random codes, one in eight with a bubble
        seed = 32'h0bad_cafe;
        for (int n = 0; n < STRETCH; n++) begin
            code = int'(draw() % 16);
            cycle("random", reset_at(n), 1'b1, draw() % 8 == 0 ? bubble(code) : thermometer(code), 0.0);
        end

        // ramps up and down, each code held 1 to 4 cycles, one in eight with a bubble
        seed = 32'h7777_1111;
        code = 0;
        up = 1'b1;
        hold = 1;
        step = 0;
        for (int n = 0; n < STRETCH; n++) begin
            cycle("ramp", reset_at(n), 1'b1, draw() % 8 == 0 ? bubble(code) : thermometer(code), 0.0);
            if (++step == hold) begin
                step = 0;
                if (up && code == 15) up = 1'b0;
                else if (!up && code == 0) begin
                    up = 1'b1;
                    hold = hold % 4 + 1;
                end
                code = up ? code + 1 : code - 1;
            end
        end

        $fdisplay(file, "end %0d", rows);
        $fclose(file);
        $finish;
    end
endmodule
