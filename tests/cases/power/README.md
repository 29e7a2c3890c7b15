# tests/cases/power

Inputs written for the net energy tests of power.test (nothing here is taken from elsewhere).

| file | what it is |
| --- | --- |
| `ag_inv_1_tt.data` | the data file of `tclsh char/run.tcl cell ag_inv_1 tt_025C_0v50` on the sources of 4a2b6c3 (`make char`), from which `lib/ag_tt_025C_0v50.lib` was written at 4a2b6c3; its capacitance entry has `delay_rise 0.00272287 delay_fall 0.00272343` added by hand, 0.85 of its charge over swing |
| `ag_inv_1_ss.data` | the same at ss_025C_0v50, with `delay_rise 0.00263815 delay_fall 0.0026382` added by hand, 0.85 of its charge over swing |

power.test writes a Liberty from each with `char/liberty.tcl`: the pin states the figures added by hand, and its
input energy books the rest of the charge. Its writer cases replace the capacitance entry of `ag_inv_1_tt.data`.
