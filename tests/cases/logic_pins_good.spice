* Pin order case, correct netlist

.subckt pins_case clk d rst_n q qb vaon vss
X1 q clk d rst_n vaon vss sg13g2_dfrbpq_1
X2 qb q vaon vss sg13g2_inv_1
X3 n1 q
+ qb vaon vss sg13g2_nand2_1
X4 n2 vaon vss sg13g2_tielo
.ends pins_case
