// jinreq_logic: flash code to DAC element selects, with ReQ and two DWA banks.
// The thermometer is counted to Y and requantized to a coarse code C and a fine
// code F', and each code drives a DWA bank. The selects are registered on lclk,
// which rises in phase 1 after the comparators decide, so they hold through
// phase 2 while the DAC dumps. With four coarse elements of 4 units and seven
// fine units the DAC value is 2(4C + F') - 23 = 2Y - 15 units.
module jinreq_logic (
    input  logic        clk,          // logic clock lclk
    input  logic        rst_n,        // synchronous, active low
    input  logic [14:0] therm,        // flash comparators, therm[k] for threshold k+1
    output logic [10:0] sel,          // registered selects, coarse in [3:0], fine in [10:4]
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

    // Reset clears only the ReQ error and the DWA pointers. The code and the
    // selects keep following the flash, and the DAC reads 2Y - 15 in reset too.
    always_ff @(posedge clk) begin
        sel <= {self_d, selc_d};
        y   <= y_d;
    end

`ifndef SYNTHESIS
    // DAC value against the code, reset cycles included
    function automatic int ones(input logic [10:0] v, input int lo, input int hi);
        int n = 0;
        for (int i = lo; i <= hi; i++) n += int'(v[i]);
        return n;
    endfunction

    // registers loaded at least once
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
