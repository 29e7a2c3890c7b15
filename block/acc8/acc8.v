// Accumulator acc8
`default_nettype none

// The flops are not drawn yet, so the registers stay ports: this next-state
// logic, acc_next = clr ? 0 : acc + in, is the module that synth.tcl maps and
// sta.tcl times.
module acc8_adder (
    input  wire [7:0] in,
    input  wire       clr,
    input  wire [7:0] acc,
    output wire [7:0] acc_next
);
    assign acc_next = clr ? 8'd0 : acc + in;
endmodule

// Register the inputs and the sum around the adder; nothing maps this level
// until the flops exist
module acc8 (
    input  wire       clk,
    input  wire [7:0] in,
    input  wire       clr,
    output reg  [7:0] acc
);
    reg  [7:0] in_q;
    reg        clr_q;
    wire [7:0] acc_next;

    acc8_adder adder (.in(in_q), .clr(clr_q), .acc(acc), .acc_next(acc_next));

    always @(posedge clk) begin
        in_q  <= in;
        clr_q <= clr;
        acc   <= acc_next;
    end
endmodule

`default_nettype wire
