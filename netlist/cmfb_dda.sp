.subckt cmfb_dda vdd vss outp outn vcm cmc vbp vbpc n=1
* tails, one unit each
xtaila taila vbp vdd vdd sg13_hv_pmos w={n*40u} l=1u ng={n*8}
xtailac sa vbpc taila vdd sg13_hv_pmos w={n*40u} l=0.5u ng={n*8}
xtailb tailb vbp vdd vdd sg13_hv_pmos w={n*40u} l=1u ng={n*8}
xtailbc sb vbpc tailb vdd sg13_hv_pmos w={n*40u} l=0.5u ng={n*8}

* sense pairs, outp and outn each against vcm
* unit pair devices, small against the 10 pF node
xsensep vss outp sa sa sg13_hv_pmos w={n*2u} l=0.5u ng={n*2}
xrefp cmc vcm sa sa sg13_hv_pmos w={n*2u} l=0.5u ng={n*2}
xsensen vss outn sb sb sg13_hv_pmos w={n*2u} l=0.5u ng={n*2}
xrefn cmc vcm sb sb sg13_hv_pmos w={n*2u} l=0.5u ng={n*2}

* diode, one load unit at one unit of current, as each side of a gm_core
xdiode cmc cmc vss vss sg13_hv_nmos w={n*4u} l=2u ng={n*2}
.ends cmfb_dda
