// jinreq_logic: flash code to DAC element selects, with ReQ and two DWA banks.
//
// Clocked by lclk, which rises inside phase 1 after the comparators have
// decided; Y, C, F' and the element selects are computed combinationally
// from the thermometer and the state, and registered on that edge, so the
// selects are steady through phase 2 while the DAC dumps.
//
//   sel[3:0]  coarse elements, 4 units each (DWA over 4, code C  = 0..4)
//   sel[10:4] fine elements, 1 unit each   (DWA over 7, code F' = 1..7)
//   y[3:0]    quantizer code Y = 0..15
//
// A selected element's bottom plate goes to VREFP, the others to VREFN, so the
// DAC value in units is 2(4C + F') - (4*4 + 7) = 2(4C + F') - 23 = 2Y - 15:
// with the fourth coarse element the 2^N_F offset of the signed fine code is
// gone (see req.sv).  The simulation-only check below holds this every cycle.
module jinreq_logic (
    input  logic        clk,          // logic clock lclk
    input  logic        rst_n,        // synchronous, active low
    input  logic [14:0] therm,        // flash comparators, therm[k] for threshold k+1
    output logic [10:0] sel,          // registered element selects
    output logic [3:0]  y             // registered quantizer code
);
    logic [3:0]  y_d;
    logic [2:0]  c_d, fp_d;
    logic [3:0]  selc_d;
    logic [6:0]  self_d;

    therm2bin #(.N(15)) u_t2b (.therm(therm), .y(y_d));

    req u_req (.clk(clk), .rst_n(rst_n), .y(y_d), .c(c_d), .fp(fp_d));

    dwa #(.K(4)) u_dwa_c (.clk(clk), .rst_n(rst_n), .code(c_d),  .sel(selc_d));
    dwa #(.K(7)) u_dwa_f (.clk(clk), .rst_n(rst_n), .code(fp_d), .sel(self_d));

    // Reset clears only the ReQ error and the DWA pointers; the code and the
    // selects keep following the flash, so the DAC reads 2Y - 15 in reset too.
    always_ff @(posedge clk) begin
        sel <= {self_d, selc_d};
        y   <= y_d;
    end

`ifndef SYNTHESIS
    // DAC value of the registered selects against the registered code:
    // 2(4C + F') - 23 = 2Y - 15 units on every cycle, reset cycles included.
    function automatic int ones(input logic [10:0] v, input int lo, input int hi);
        int n = 0;
        for (int i = lo; i <= hi; i++) n += int'(v[i]);
        return n;
    endfunction

    // valid: the registers have been loaded once
    logic valid = 1'b0;
    always @(posedge clk) begin
        valid <= 1'b1;
        // selects made from the unknown power-up state stay unknown until the second edge
        if (valid && !$isunknown({sel, y})) begin
            if (2 * (4 * ones(sel, 0, 3) + ones(sel, 4, 10)) - 23 != 2 * int'(y) - 15)
                $error("jinreq_logic: DAC value %0d units, code %0d wants %0d",
                       2 * (4 * ones(sel, 0, 3) + ones(sel, 4, 10)) - 23, y, 2 * int'(y) - 15);
        end
    end
`endif
endmodule
