* n4, extracted by Magic
.subckt n4 d g s b
X0 s g d b sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X1 d g s2 b sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X2 s g d b sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X3 d g s b sg13_hv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
Cw0 b d 1.1158e-16
Cw1 b g 8.125e-16
Cw2 b s 3.76e-16
Cw3 d g 1.9985e-16
Cw4 d s 2.7462e-16
Cw5 g s 1.7056e-16
.ends n4
