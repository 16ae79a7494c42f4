* Pin order case, a line that is not a cell instance

.subckt pins_case clk d rst_n q qb vaon vss
X1 q clk d rst_n vaon vss sg13g2_dfrbpq_1
X2 qb q vaon vss sg13g2_inv_1
R1 n1 qb 1k
.ends pins_case
