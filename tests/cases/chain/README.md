# tests/cases/chain

Inputs of chain.test, the chain bench's tests.

| file | what it is |
| --- | --- |
| `chains.txt` | the four chains of the bench's seed, written by `tclsh studies/chain/chain.tcl chains`; chain-1.2 holds the generator to it, since the figures of the report and the band of chain-5.1 are measured on these chains |
| `short.tcl` | a chain of the driving `ag_inv_1` and two stages, with one gate load on two of its nets and 1.5 fF of wire on one |
| `short.echo` | echo lines of the short chain's deck at tt with hand figures, which the ngspice reader tests garble, cut and move past each limit |
