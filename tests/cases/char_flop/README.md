# tests/cases/char_flop

Inputs of char_flop.test, from one run of the flop's characterisation on the schematic's CDL (nothing here is
taken from elsewhere).

| file | what it is |
| --- | --- |
| `flop_tt.txt` | the GRID, FLOPLEAK, ARC, FLOP and CLOCK lines of the log of `tclsh char/run.tcl cell ag_dfxtp_1 tt_025C_0v50 -extracted DIR -build build/flop_char`, DIR holding `scripts/xschem_cdl.sh`'s CDL as `ag_dfxtp_1.spice`, taken with `grep -E '^(GRID\|FLOPLEAK\|ARC\|FLOP\|CLOCK) '` below a header line; the reader tests change one line of it |
| `scale_tt.txt` | the scale file that session's deck was written with; its header line is replaced |
| `ag_dfxtp_1_tt.data` | the data file the same run wrote, with a `note` entry in front that names the run; the Liberty, Verilog, wrong-value and second-simulation tests read it |
| `ag_dfxtp_1.lef` | a stand-in LEF that gives only the size (78 sites, the sizing report's estimate), for the test Liberty's area |
