.subckt gm_core vdd vss inp inn outp outn cmc vbp vbpc vbpd vbnc n=1
xtailp tail vbp vdd vdd sg13_hv_pmos w={n*40u} l=1u ng={n*8}
xloadn ln cmc vss vss sg13_hv_nmos w={n*4u}
+ l=2u ng={n*2}
.ends gm_core

.subckt pair vdd vss
* two cells and a resistor that is not a transistor
xg1 vdd vss a b c d e f g h i gm_core n=6
xg2 vdd vss a b c d e f g h i gm_core n=1
xr vdd vss vss rppd w=0.5u l=10u
.ends pair
