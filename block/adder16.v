// ----------------------------------------------------------------------------
// adder16.v : registered 16-bit adder and equality comparator
// ----------------------------------------------------------------------------

module adder16 (
    input  wire        clk,
    input  wire [15:0] a,
    input  wire [15:0] b,
    output reg  [16:0] sum,
    output reg         eq
);

    reg [15:0] a_q;
    reg [15:0] b_q;

    always @(posedge clk) begin
        a_q <= a;
        b_q <= b;
        sum <= {1'b0, a_q} + {1'b0, b_q};
        eq  <= a_q == b_q;
    end

endmodule
