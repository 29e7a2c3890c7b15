# tests/cases/block

Inputs written for the adder's tests (nothing here is taken from elsewhere). The OpenSTA reports and the
mapped netlist that block.test breaks are made fresh in the test by `block/acc8/run.tcl`'s own steps, and each
broken copy changes one piece of text.

| file | used by | what it is |
| --- | --- | --- |
| `netlist_small.v` | block.test | two cells in the form Yosys's `write_verilog -noattr -noexpr` gives: a nand2 whose output drives an inverter and, through an `assign`, an output bit |
| `netlist_constant.v` | block.test | the same with the output bit assigned the constant `1'h0`, which the netlist reader must refuse (the library has no tie cell) |
| `netlist_garbled.v` | block.test | the same with a connection that has lost its closing bracket, `.B(b,` |
| `limits_1500.toml` | block.test | two corners with a spec table between them; ss at 1500 ns with `period_ns` after another key, tt at 2000 ns |
| `limits_no_period.toml` | block.test | an ss corner whose `params` has no `period_ns` |
| `limits_twice.toml` | block.test | the ss corner given twice |
