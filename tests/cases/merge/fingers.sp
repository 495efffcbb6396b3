.subckt p12 d g s b
xm d g s b sg13_hv_pmos w=12u l=0.5u ng=12
.ends p12
.subckt n4 d g s b
xm d g s b sg13_hv_nmos w=4u l=0.5u ng=4
.ends n4
