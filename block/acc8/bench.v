// Adder against the RTL

// iverilog -gspecify: the RTL's acc8_adder beside the mapped netlist,
// renamed acc8_adder_netlist by run.tcl, with the cells' models.  Applies the
// corners, then VECTORS random vectors from a fixed seed, and prints one
// line per mismatch and a count last.
`timescale 1ns / 1ps
`default_nettype none

module bench;
    parameter integer VECTORS = 4096;
    parameter integer SEED = 1;
    // Wait ten spec periods a vector: far past any path at ss
    parameter integer SETTLE = 20000;

    reg  [7:0] in;
    reg        clr;
    reg  [7:0] acc;
    wire [7:0] want;
    wire [7:0] got;
    integer    seed;
    integer    count;
    integer    misses;
    integer    i;

    acc8_adder         rtl     (.in(in), .clr(clr), .acc(acc), .acc_next(want));
    acc8_adder_netlist netlist (.in(in), .clr(clr), .acc(acc), .acc_next(got));

    // Apply one vector, wait, compare; X or Z on the netlist is a mismatch
    task apply(input [7:0] a, input [7:0] b, input c);
        begin
            acc = a;
            in  = b;
            clr = c;
            #(SETTLE);
            count = count + 1;
            if (got !== want) begin
                misses = misses + 1;
                $display("mismatch: acc %h in %h clr %b: RTL %h, netlist %h", a, b, c, want, got);
            end
        end
    endtask

    initial begin
        count  = 0;
        misses = 0;
        seed   = SEED;
        // Apply the corners: all ones plus one, each carry chain end, clr
        apply(8'hff, 8'h01, 1'b0);
        apply(8'h01, 8'hff, 1'b0);
        apply(8'hff, 8'hff, 1'b0);
        apply(8'h00, 8'h00, 1'b0);
        apply(8'h80, 8'h80, 1'b0);
        apply(8'h7f, 8'h01, 1'b0);
        apply(8'h55, 8'haa, 1'b0);
        apply(8'haa, 8'h56, 1'b0);
        apply(8'hff, 8'h01, 1'b1);
        apply(8'hff, 8'hff, 1'b1);
        apply(8'h00, 8'h00, 1'b1);
        apply(8'h5a, 8'h3c, 1'b1);
        // Apply the random vectors
        for (i = 0; i < VECTORS; i = i + 1)
            apply($random(seed), $random(seed), $random(seed));
        $display("bench: %0d vectors, %0d mismatches", count, misses);
        $finish;
    end
endmodule

`default_nettype wire
