.subckt gyrator_core vdd vss ap an bp bn vcm vbp vbpc vbpd vbnc cma_o cma_i cmb_o cmb_i
r1 ap an 1k
.ends gyrator_core
