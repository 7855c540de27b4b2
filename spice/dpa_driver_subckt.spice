* xschem writes a leaf's .subckt line as a comment, so benches that need the
* driver without judging it as drawn take it through this wrapper.
.subckt dpa_driver vdd vss en in gp gn
.include ../build/xschem/dpa_driver.spice
.ends dpa_driver
