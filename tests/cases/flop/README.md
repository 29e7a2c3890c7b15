# tests/cases/flop

Inputs of tests/flop.test.

| file | what it is |
| --- | --- |
| `setup_ss.out` | the measure block of ngspice's output for the first setup deck of `studies/sizing/flop.py` (candidate review at ss: the two references and the bracket's ends, D 700 ns before and 500 ns after the clock source's edge), as ngspice wrote it, under a one-line header; the test reads it as it is and edits copies of it (a garbled value, a dropped line, a repeated line) |
