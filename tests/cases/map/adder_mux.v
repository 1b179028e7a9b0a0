// 4-bit adder whose sum a 2-to-1 mux can replace with a bypass word
module adder_mux (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire [3:0] bypass,
    input  wire       select,
    output wire [4:0] y
);

    wire [4:0] sum;

    assign sum = a + b;
    assign y = select ? {1'b0, bypass} : sum;

endmodule
