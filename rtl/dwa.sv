// dwa: data-weighted averaging of K elements on a ring.
// Each cycle selects code elements from the pointer on, and the pointer then
// moves on by code, modulo K. The elements are used equally often, which shapes
// their mismatch to first order.
module dwa #(
    parameter int K  = 7,                  // elements
    parameter int CW = $clog2(K + 1),      // code bits, code = 0..K
    parameter int PW = $clog2(K)           // pointer bits, pointer = 0..K-1
) (
    input  logic          clk,
    input  logic          rst_n,           // synchronous, active low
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
