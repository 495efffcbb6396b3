.subckt gyrator_core vdd vss ap an bp bn vcm vbp vbpc vbpd vbnc cma_o cma_i cmb_o cmb_i
* gm1, node a to node b
xgm1 vdd vss ap an bp bn cmb_i vbp vbpc vbpd vbnc vcm gm_core n=6
xcmfb1 vdd vss bp bn vcm cmb_o vbp vbpc cmfb_dda

* gm2, node b back to node a, crossed for the negative loop
xgm2 vdd vss bn bp ap an cma_i vbp vbpc vbpd vbnc vcm gm_core n=6
xcmfb2 vdd vss ap an vcm cma_o vbp vbpc cmfb_dda
.ends gyrator_core
