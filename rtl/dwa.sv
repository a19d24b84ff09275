// dwa: data-weighted averaging by a rotate-by-code barrel shifter.
//
// K elements on a ring.  Each cycle the code selects the elements
// pointer .. pointer+code-1 (mod K), and the pointer then moves on by code
// (mod K), so every element is used equally often and the element mismatch
// is first-order shaped.  Coarse bank: K = 4, code C = 0..4.  Fine bank:
// K = 7, code F' = 1..7.
module dwa #(
    parameter int K  = 7,                  // elements
    parameter int CW = $clog2(K + 1),      // code bits, code = 0..K
    parameter int PW = $clog2(K)           // pointer bits, pointer = 0..K-1
) (
    input  logic          clk,
    input  logic          rst_n,           // synchronous, active low: pointer = 0
    input  logic [CW-1:0] code,            // elements to select this cycle, 0..K
    output logic [K-1:0]  sel              // selected elements (combinational)
);
    logic [PW-1:0]  ptr_q;                 // first element of this cycle
    logic [PW:0]    sum;                   // pointer + code, 0..2K-2
    logic [K-1:0]   mask;                  // code ones from element 0
    logic [2*K-1:0] rot;                   // mask shifted left by the pointer

    for (genvar i = 0; i < K; i++) begin : g_mask
        assign mask[i] = (CW'(i) < code);
    end
    assign rot = {{K{1'b0}}, mask} << ptr_q;
    assign sel = rot[K-1:0] | rot[2*K-1:K];       // wrap round the ring
    assign sum = {1'b0, ptr_q} + (PW + 1)'(code);

    always_ff @(posedge clk) begin
        if (!rst_n)                    ptr_q <= '0;
        else if (sum >= (PW + 1)'(K))  ptr_q <= PW'(sum - (PW + 1)'(K));
        else                           ptr_q <= PW'(sum);
    end
endmodule
