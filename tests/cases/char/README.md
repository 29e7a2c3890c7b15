# tests/cases/char

Inputs written for the characteriser's and the Liberty writer's tests (nothing here is taken from elsewhere).

| file | used by | what it is |
| --- | --- | --- |
| `char_inv_tt.txt` | char.test | the GRID, LEAK and POINT lines of the log of a real ag_inv_1 session at tt_025C_0v50 (`tclsh char/run.tcl cell ag_inv_1 tt_025C_0v50` at commit 05f9e08, on the freshly extracted netlist), taken with `grep -E '^(GRID\|LEAK\|POINT)'` below a header line; char.test reads it intact and builds each broken log by changing one line of it |
| `char_scale_tt.txt` | char.test | the scale file of the same run (`tclsh char/run.tcl scale tt_025C_0v50` at commit 05f9e08) that the session's deck was written with; its header line is replaced |
| `char_xor2_tt.txt` | char.test | the GRID, LEAK and POINT lines of the log of a real ag_xor2_1 session at tt_025C_0v50 (`tclsh char/run.tcl cell ag_xor2_1 tt_025C_0v50`, run by `make char` in the work tree at commit f0dc4bc), taken with `grep -E '^(GRID\|LEAK\|POINT)'` below a header line: all four arcs' 196 points and the four LEAK states, which the reader needs whole; char-2.2 works arc 1 (A when !B, positive) at the FO4 point by hand |
| `char_xor2_scale_tt.txt` | char.test | the scale file of that run, which the session's deck was written with; its header line is replaced |
| `char_inv_pins_tt.txt` | char.test | the PINS and PINLOAD lines of the pin-load bench of ag_inv_1 at tt_025C_0v50, its sweep centred on the charge over swing of `char_inv_tt.txt`, run on the netlist extracted at 27408f7 by `tclsh tests/cases/char/pins_case.tcl ag_inv_1 tt_025C_0v50 tests/cases/char/char_inv_tt.txt tests/cases/char/char_scale_tt.txt FOLDER tests/cases/char/char_inv_pins_tt.txt -extracted DIR`; char.test works its delay-equivalent capacitances by hand |
| `char_xor2_pins_tt.txt` | char.test | the same for ag_xor2_1 on `char_xor2_tt.txt` and `char_xor2_scale_tt.txt`: four benches, pins A and B at both side states |
| `pins_case.tcl` | | the generator of the two files above: reads a cell deck's case log, writes and runs the pin-load bench as `char/run.tcl` does, keeps its PINS and PINLOAD lines |
| `ag_inv_1.data` | liberty.test | a characterisation data file of ag_inv_1 at tt_025C_0v50, as char/measure.tcl writes one; its numbers are made up, each table a plane in slew s (ns) and load C (pF): cell_rise 6 + 0.25 s + 6000 C, cell_fall 5 + 0.2 s + 4500 C, rise_transition 8 + 0.15 s + 11000 C, fall_transition 6 + 0.12 s + 8000 C, rise_power 1.5e-4 + 4e-6 s + 0.002 C, fall_power 1e-4 + 3e-6 s + 0.001 C, rounded to 4 digits; pin A's charge over swing 0.00231 pF rising and 0.00226 falling, its delay-equivalent capacitance 0.00197 and 0.00205, so that each picks another edge as the greater |

liberty.test builds the nand2 and xor2 data it needs from this file's tables, and each broken case by
changing one entry of it.

Liberty cases of verilog.test, written by `specify_lib.tcl` in this folder (its header says how):

| file | what it is |
| --- | --- |
| `specify_ss.lib`, `specify_tt.lib` | the three cells at each corner, made-up delays that differ at every index point |
| `specify_nowhen.lib` | xor2 with arcs without `when`, so the writer takes the slowest group |
| `specify_3x3.lib`, `specify_3x2.lib` | grids of 3 x 3 (the point on the last index) and 3 x 2 (one load short, must fail) |
| `specify_odd_slew.lib` | a cell whose tables put the third point at different slews (must fail) |
| `specify_ps.lib` | a library in ps (must fail) |

Broken Liberty files, each of which the reader must refuse with its line: `specify_unbalanced.lib` (a brace
left open), `specify_extra_brace.lib`, `specify_short_row.lib` (a values row one short) and
`specify_no_semicolon.lib`.
