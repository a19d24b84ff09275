// logic_reset_tb: the logic from an unknown power-up state through its reset, for Icarus
module logic_reset_tb;
    localparam int RESET_CYCLES = 4;
    localparam int RUN_CYCLES   = 400;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [14:0] therm = 15'h00ff;
    logic [10:0] sel;
    logic [3:0]  y;

    jinreq_logic u_logic (.clk(clk), .rst_n(rst_n), .therm(therm), .sel(sel), .y(y));

    logic [31:0] seed = 32'h5eed_0001;
    int          samples = 0;
    int          unknowns = 0;
    int          powerup_unknowns = 0;

    function automatic int unknown_bits(input logic [14:0] outputs);
        int count = 0;
        for (int i = 0; i < 15; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) count++;
        return count;
    endfunction

    function automatic logic [31:0] draw();
        seed ^= seed << 13;
        seed ^= seed >> 17;
        seed ^= seed << 5;
        return seed;
    endfunction

    // a drawn code, one in eight with one comparator flipped
    function automatic logic [14:0] varied();
        logic [14:0] t;
        t = 15'((32'd1 << (draw() % 16)) - 1);
        if (draw() % 8 == 0) t[draw() % 15] ^= 1'b1;
        return t;
    endfunction

    // The first lclk edge in reset registers selects made from the power-up state and clears
    // that state. Those selects are unknown in simulation, though any state gives valid selects
    // in silicon, so outputs are counted from the second edge on, after each edge and again
    // just before the next.
    initial begin
        powerup_unknowns = unknown_bits({sel, y});
        for (int n = 0; n < RESET_CYCLES + RUN_CYCLES; n++) begin
            rst_n = (n >= RESET_CYCLES);
            therm = n < RESET_CYCLES ? 15'((32'd1 << (4 * n + 1)) - 1) : varied();
            #2 clk = 1'b1;
            #2;
            if (n >= 1) begin
                unknowns += unknown_bits({sel, y});
                samples++;
            end
            #3 clk = 1'b0;
            #2;
            if (n >= 1) begin
                unknowns += unknown_bits({sel, y});
                samples++;
            end
            #1;
        end
        $display("reset_tb: samples %0d unknown_bits %0d powerup_unknown_bits %0d",
                 samples, unknowns, powerup_unknowns);
        $finish;
    end
endmodule
