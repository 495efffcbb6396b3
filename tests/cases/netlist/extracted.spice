* gyrator_core, extracted by Magic
* parallel fingers merged by layout/merge_fingers.tcl
.subckt gyrator_core vdd vss ap an bp bn vcm vbp vbpc vbpd vbnc cma_o cma_i cmb_o cmb_i
X0 xgm2_dn vbpd an xgm2_s sg13_hv_pmos ad=2.88p pd=21.76u as=2.28p ps=16.56u w=12u l=0.4u ng=12 pre_layout=0
X1 xgm1_tail vbp vdd vdd sg13_hv_pmos ad=45.6p pd=258.24u as=54.6p ps=321.84u w=240u l=1u ng=48 pre_layout=0
C0 ap vss 46.9f
.ends

.subckt gm_core vdd vss inp inn outp outn cmc vbp vbpc vbpd vbnc n=1
xinp dn inp s s sg13_hv_pmos w={n*2u} l=0.5u ng={n*2}
.ends gm_core
