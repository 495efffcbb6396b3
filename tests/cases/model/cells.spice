.subckt gm_core vdd vss inp inn outp outn cmc vbp vbpc vbpd vbnc vcm n=1
.param gm1=40u g2=20u g3=-60u cm1=4f go1=50n cout1=2.5f cin1=4f gn1=100u

* transconductance, its cubic and an even term, half into each output
bgp vss outp i = {0.5*n*gm1}*v(inp,inn) + {0.5*n*g2}*v(inp,inn)*v(inp,inn) + {0.5*n*g3}*v(inp,inn)*v(inp,inn)*v(inp,inn)
bgn outn vss i = {0.5*n*gm1}*v(inp,inn) + {0.5*n*g2}*v(inp,inn)*v(inp,inn) + {0.5*n*g3}*v(inp,inn)*v(inp,inn)*v(inp,inn)

* transcapacitance: the input's copy charges n*cm1, and that current leaves the outputs
ecopy copy vss inp inn 1
vcopy copy charge dc 0
ccopy charge vss {n*cm1}
fcmp outp vss vcopy 0.5
fcmn vss outn vcopy 0.5

* output noise 4kT n*gn1 from a shorted resistor, half into each output
vnoise hot vss dc 0
rnoise hot vss {1/(n*gn1)}
fnp vss outp vnoise 0.5
fnn outn vss vnoise 0.5

* outputs and inputs
rgop outp vss {1/(n*go1)}
rgon outn vss {1/(n*go1)}
coutp outp vss {n*cout1}
coutn outn vss {n*cout1}
cinp inp vss {n*cin1}
cinn inn vss {n*cin1}
.ends gm_core

.subckt cmfb_dda vdd vss outp outn vcm cmc vbp vbpc
* sense gates and a fixed load gate
csensep outp vss 20f
csensen outn vss 20f
vcmc cmc vss dc 0.6
.ends cmfb_dda

.subckt bias_tree vdd vss itune vbp vbpc vbpd vbnc vcm
* fixed bias lines, and a sink for the tuning current
vsettune itune vss dc 0.8
vsetp vbp vss dc 2.2
vsetpc vbpc vss dc 1.8
vsetpd vbpd vss dc 0.3
vsetnc vbnc vss dc 0.9
vsetcm vcm vss dc 1.05
.ends bias_tree

.subckt sf_buffer vdd vss inp inn outp outn vbp
* gain 0.9 and a cubic of -0.05 /V2 on the differential input, 1.5 kohm out
bfp sourcep vss v = 0.9*v(inp) - 0.025*v(inp,inn)*v(inp,inn)*v(inp,inn)
bfn sourcen vss v = 0.9*v(inn) + 0.025*v(inp,inn)*v(inp,inn)*v(inp,inn)
routp sourcep outp 1.5k
routn sourcen outn 1.5k
cinp inp vss 30f
cinn inn vss 30f
.ends sf_buffer

.subckt cap_cmim plus minus w=1u l=1u
c1 plus minus {w*l*1.5e-3}
.ends cap_cmim
