// Majority, XNOR and 4-bit adder for the mapping check

module small (
    input  wire       x, y, z,
    input  wire       p, q,
    input  wire [3:0] a, b,
    input  wire       carry_in,
    output wire       majority,
    output wire       equal,
    output wire [3:0] sum,
    output wire       carry_out
);

    wire [4:0] carry;

    assign majority = (x & y) | (x & z) | (y & z);

    assign equal = ~(p ^ q);

    // ripple the carry bit by bit
    assign carry[0] = carry_in;
    genvar bit_index;
    generate
        for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1) begin : stage
            assign sum[bit_index] = a[bit_index] ^ b[bit_index] ^ carry[bit_index];
            assign carry[bit_index + 1] = (a[bit_index] & b[bit_index])
                                        | (carry[bit_index] & (a[bit_index] ^ b[bit_index]));
        end
    endgenerate
    assign carry_out = carry[4];

endmodule
