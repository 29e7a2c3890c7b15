# tests/cases/libread

Liberty cases of libread.test, written by hand (nothing here is taken from elsewhere). Each file's
first comment says what it breaks and on which line.

`intact.lib` breaks nothing. It has ag_inv_1 and ag_xor2_1 with 3 x 3 delay tables, and every group
and attribute the reader must take: `define`, `voltage_map` and `fanout_length` repeated with
different keys, `default_max_transition`, `max_transition` in input pins, a `power_lut_template` of
`input_transition_time` with one-row tables, `sdf_cond` beside `when`, and a `normalized_driver_waveform`
of 2 transitions by 3 voltages on a template that gives 2 by 2.

Every other case is the same ag_inv_1 library changed once:

| file | what it breaks | who must refuse it |
| --- | --- | --- |
| `nan.lib`, `inf.lib`, `minus_inf.lib` | nan, inf, -inf in a delay table | the reader |
| `huge.lib` | 1e999, past the greatest double, at the model's point (3, 3) | the reader |
| `hex.lib` | the hexadecimal 0x1F in a delay table | the reader |
| `empty.lib` | an empty field in a values row | the reader |
| `bare_nan.lib` | `capacitance : nan;` | the reader |
| `twice_attr.lib` | `capacitance` twice in one pin | the reader |
| `twice_values.lib` | `values` twice in one table | the reader |
| `twice_index.lib` | `index_1` twice in one table | the reader |
| `twice_voltage_map.lib` | `voltage_map` of VPWR twice | the reader |
| `twice_template.lib` | two templates named `delay_template` | the reader |
| `nan_capacitance.lib` | `capacitance : "nan";`, a string the reader keeps | char/verilog.tcl |
| `huge_load_unit.lib` | `capacitive_load_unit ("1e999", pf);`, a string the reader keeps | char/verilog.tcl |
