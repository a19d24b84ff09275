// jinreq_cosim: jinreq_logic wrapped for ngspice's d_cosim.
// vlnggen reorders ports, so the wrapper has one input vector and one output
// vector. d_cosim takes the first node of a bracket as the MSB.
module jinreq_cosim (
    input  logic [16:0] din,          // {rst_n, lclk, therm[14:0]}
    output logic [14:0] dout          // {sel[10:0], y[3:0]}
);
    logic [10:0] sel;
    logic [3:0]  y;

    jinreq_logic u_logic (
        .clk   (din[15]),
        .rst_n (din[16]),
        .therm (din[14:0]),
        .sel   (sel),
        .y     (y)
    );

    assign dout = {sel, y};
endmodule
