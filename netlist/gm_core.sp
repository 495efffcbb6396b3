.subckt gm_core vdd vss inp inn outp outn cmc vbp vbpc vbpd vbnc vcm n=1
* split tails, one unit of the bias tree's reference on each side
* 40u/1u keeps the tail and its cascode within 1 V at 32 uA and 125 C
xtailp tailp vbp vdd vdd sg13_hv_pmos w={n*40u} l=1u ng={n*8}
xtailcp sp vbpc tailp vdd sg13_hv_pmos w={n*40u} l=0.5u ng={n*8}
xtailn tailn vbp vdd vdd sg13_hv_pmos w={n*40u} l=1u ng={n*8}
xtailcn sn vbpc tailn vdd sg13_hv_pmos w={n*40u} l=0.5u ng={n*8}

* input pair, body on the degeneration's midpoint
* 3u/0.5u: twice the old current density, so the overdrive rises with the degeneration
xinp dn inp sp s sg13_hv_pmos w={n*3u} l=0.5u ng={n*2}
xinn dp inn sn s sg13_hv_pmos w={n*3u} l=0.5u ng={n*2}

* source degeneration, two triode devices in series between the sources
* gates on vcm give them the pair's vsg, so their conductance follows the pair's gm
* over tuning and corners: 4u/0.5u against the pair's 3u/0.5u for a loop gain near 0.75
xdegp sp vcm s s sg13_hv_pmos w={n*4u} l=0.5u ng={n*2}
xdegn s vcm sn s sg13_hv_pmos w={n*4u} l=0.5u ng={n*2}

* drain cascodes
* the drains' pole sets the cell's excess phase, so these are minimum length
xcasn outn vbpd dn s sg13_hv_pmos w={n*6u} l=0.4u ng={n*2}
xcasp outp vbpd dp s sg13_hv_pmos w={n*6u} l=0.4u ng={n*2}

* cascoded nmos loads, bottom gates from the node's cmfb
* long bottom devices for low flicker noise; the same width at twice the current
* keeps their gm, and so their noise, below the pair's
xloadn ln cmc vss vss sg13_hv_nmos w={n*4u} l=2u ng={n*2}
xloadp lp cmc vss vss sg13_hv_nmos w={n*4u} l=2u ng={n*2}
xlcasn outn vbnc ln vss sg13_hv_nmos w={n*8u} l=2u ng={n*2}
xlcasp outp vbnc lp vss sg13_hv_nmos w={n*8u} l=2u ng={n*2}
.ends gm_core
