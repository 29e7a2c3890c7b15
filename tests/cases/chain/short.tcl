# Short chain case

# The driving ag_inv_1 loaded by a nand2 input, an xor2 on A with B at 1
# (an inverting stage) and 1.5 fF of wire, a nand2 on B with A at 1
# loaded by an inverter
set short {index 0 stages {
    {cell ag_inv_1 pin A sides {} loads {{cell ag_nand2_1 pin A sides {B 1}}} wire 0.0}
    {cell ag_xor2_1 pin A sides {B 1} loads {} wire 0.0015}
    {cell ag_nand2_1 pin B sides {A 1} loads {{cell ag_inv_1 pin A sides {}}} wire 0.0}
}}
