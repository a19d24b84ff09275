// therm2bin: flash thermometer code to binary by ones count.
// The comparator outputs are counted rather than decoded at the 0/1 boundary,
// so a single bubble moves Y by at most one code instead of a power of two.
module therm2bin #(
    parameter int N = 15,                 // comparators in the flash
    parameter int W = $clog2(N + 1)       // bits of the count
) (
    input  logic [N-1:0] therm,           // therm[k] = comparator k+1 above its threshold
    output logic [W-1:0] y                // number of ones, 0..N
);
    always_comb begin
        y = '0;
        for (int k = 0; k < N; k++) begin
            y = y + W'(therm[k]);
        end
    end
endmodule
