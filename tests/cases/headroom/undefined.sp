.subckt pair vdd vss
xg1 vdd vss a b c d e f g h i gm_core n=6
.ends pair
