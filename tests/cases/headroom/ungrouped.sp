.subckt gm_core vdd vss
xspare a b vss vss sg13_hv_nmos w=1u l=1u ng=1
.ends gm_core

.subckt pair vdd vss
xg1 vdd vss gm_core
.ends pair
