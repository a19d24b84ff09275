// req: first-order noise-shaped requantizer (ReQ) of the 4-bit quantizer code.
// After "Dynamic Element Matching Techniques for Delta-Sigma ADCs with Large
// Internal Quantizers" (thesis, 2004), section 5.1, equations (5.1) and (5.2).
// A digital first-order delta-sigma loop requantizes Y to a coarse code C, and
// the fine code is what C leaves out, so the coarse/fine DAC gain mismatch only
// multiplies a first-order shaped signal. The signed fine code carries the
// 2^N_F offset of section 5.2, equation (5.12), which the DAC's fourth coarse
// element (K_C = 4 rather than 2^N_C - 1 = 3) removes.
//
//   W    = Y - E[n-1]                       0..18
//   C    = floor(W/4)                       0..4
//   E[n] = 4C - W                           -3..0
//   F    = Y - 4C = E[n-1] - E[n]           -3..+3
//   F'   = F + 4                            1..7
//
// The state is held as m = -E in a 2-bit register, so W = Y + m[n-1],
// m[n] = W mod 4 and F' = m[n] - m[n-1] + 4.
module req (
    input  logic       clk,
    input  logic       rst_n,       // synchronous, active low
    input  logic [3:0] y,           // quantizer code, 0..15
    output logic [2:0] c,           // coarse code C, combinational
    output logic [2:0] fp           // fine code F', combinational
);
    logic [1:0] m_q;                // -E[n-1], 0..3
    logic [4:0] w;                  // W = Y - E[n-1], 0..18
    logic [1:0] m_d;                // -E[n]

    assign w   = {1'b0, y} + {3'b000, m_q};
    assign c   = w[4:2];                          // floor(W/4)
    assign m_d = w[1:0];                          // -(4C - W) = W mod 4
    assign fp  = 3'd4 + {1'b0, m_d} - {1'b0, m_q};   // E[n-1] - E[n] + 4

    always_ff @(posedge clk) begin
        if (!rst_n) m_q <= 2'd0;
        else        m_q <= m_d;
    end
endmodule
