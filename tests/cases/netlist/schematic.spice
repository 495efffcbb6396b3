.subckt gm_core vdd vss inp inn outp outn cmc vbp vbpc vbpd vbnc n=1
xinp dn inp s s sg13_hv_pmos w={n*2u} l=0.5u ng={n*2}
.ends gm_core

.SUBCKT gyrator_core vdd vss ap an bp bn vcm vbp vbpc vbpd vbnc cma_o cma_i cmb_o cmb_i
xgm1 vdd vss ap an bp bn cmb_i vbp vbpc vbpd vbnc gm_core n=6
xcmfb1 vdd vss bp bn vcm cmb_o vbp vbpc cmfb_dda
.ENDS gyrator_core
