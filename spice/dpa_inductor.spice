.subckt dpa_inductor a b
* 44 nH board inductor, 11.14 ohm series loss for Q = 10 at 403 MHz
L1 a mid 44n
R1 mid b 11.14
.ends dpa_inductor
