* xschem writes a leaf's .subckt line as a comment, so benches that load
* the output stage without judging it as drawn take it through this wrapper.
.subckt dpa_output vdd vss gp gn sw rf_out
.include ../build/xschem/dpa_output.spice
.ends dpa_output
