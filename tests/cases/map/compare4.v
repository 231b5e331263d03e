// Four-bit magnitude comparator with a parity output.
module compare4 (
    input  wire [3:0] a,
    input  wire [3:0] b,
    output wire       lt,
    output wire       eq,
    output wire       gt,
    output wire       odd  // parity of a and b together
);
    assign lt  = a < b;
    assign eq  = a == b;
    assign gt  = a > b;
    assign odd = ^{a, b};
endmodule
