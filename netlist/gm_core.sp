.subckt gm_core vdd vss inp inn outp outn cmc vbp vbpc vbpd vbnc n=1
* tail, n units of the bias tree's reference
* 40u/1u keeps the tail and its cascode within 1 V at 32 uA and 125 C
xtail tail vbp vdd vdd sg13_hv_pmos w={n*40u} l=1u ng={n*8}
xtailc s vbpc tail vdd sg13_hv_pmos w={n*40u} l=0.5u ng={n*8}

* input pair, body on the common source
* 2u/0.5u: moderate inversion, gm ratio 2.9 to 3.0 from 4 to 32 uA over corners
xinp dn inp s s sg13_hv_pmos w={n*2u} l=0.5u ng={n*2}
xinn dp inn s s sg13_hv_pmos w={n*2u} l=0.5u ng={n*2}

* drain cascodes
* the drains' pole sets the cell's excess phase, so these are minimum length
xcasn outn vbpd dn s sg13_hv_pmos w={n*2u} l=0.4u ng={n*2}
xcasp outp vbpd dp s sg13_hv_pmos w={n*2u} l=0.4u ng={n*2}

* cascoded nmos loads, bottom gates from the node's cmfb
* long bottom devices for low flicker noise
xloadn ln cmc vss vss sg13_hv_nmos w={n*4u} l=2u ng={n*2}
xloadp lp cmc vss vss sg13_hv_nmos w={n*4u} l=2u ng={n*2}
xlcasn outn vbnc ln vss sg13_hv_nmos w={n*4u} l=1u ng={n*2}
xlcasp outp vbnc lp vss sg13_hv_nmos w={n*4u} l=1u ng={n*2}
.ends gm_core
