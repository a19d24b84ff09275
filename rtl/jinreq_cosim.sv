// jinreq_cosim: jinreq_logic behind one input and one output vector, for
// ngspice's d_cosim through Verilator (vlnggen).  vlnggen orders the ports
// its own way, so the wrapper has exactly one vector each way; within a
// vector d_cosim takes the first node of the instance's bracket as the MSB.
//
//   din  = {rst_n, lclk, therm[14:0]}     17 bits: din[16] first in the bracket
//   dout = {sel[10:0], y[3:0]}            15 bits: dout[14] = sel[10] first
module jinreq_cosim (
    input  logic [16:0] din,
    output logic [14:0] dout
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
