.subckt filter vdd vss inp inn outp outn itune vcm
+ cma1_o cma1_i cmb1_o cmb1_i cma2_o cma2_i cmb2_o cmb2_i cma3_o cma3_i cmb3_o cmb3_i
xbias vdd vss itune vbp vbpc vbpd vbnc vcm bias_tree

* input transconductor, twice the termination for 0 dB at centre
xgin vdd vss inp inn a1p a1n cma1_i vbp vbpc vbpd vbnc gm_core n=2

* three resonators
xres1 vdd vss a1p a1n b1p b1n vcm vbp vbpc vbpd vbnc cma1_o cma1_i cmb1_o cmb1_i gyrator_core
xres2 vdd vss a2p a2n b2p b2n vcm vbp vbpc vbpd vbnc cma2_o cma2_i cmb2_o cmb2_i gyrator_core
xres3 vdd vss a3p a3n b3p b3n vcm vbp vbpc vbpd vbnc cma3_o cma3_i cmb3_o cmb3_i gyrator_core

* end terminations, output tied back to input
xterm1 vdd vss a1n a1p a1p a1n cma1_i vbp vbpc vbpd vbnc gm_core n=1
xterm3 vdd vss a3n a3p a3p a3n cma3_i vbp vbpc vbpd vbnc gm_core n=1

* node capacitors
* every a and b node carries 10 pF in all, so each mim is 10 pF less coupling and device load
* a mim over 5625 um2 breaks mim.g, so the end and b nodes take two squares of the same capacitance
xca1p1 a1p vss cap_cmim w=53.51u l=53.51u
xca1p2 a1p vss cap_cmim w=53.51u l=53.51u
xca1n1 a1n vss cap_cmim w=53.51u l=53.51u
xca1n2 a1n vss cap_cmim w=53.51u l=53.51u
xca2p a2p vss cap_cmim w=70.0u l=70.0u
xca2n a2n vss cap_cmim w=70.0u l=70.0u
xca3p1 a3p vss cap_cmim w=53.51u l=53.51u
xca3p2 a3p vss cap_cmim w=53.51u l=53.51u
xca3n1 a3n vss cap_cmim w=53.51u l=53.51u
xca3n2 a3n vss cap_cmim w=53.51u l=53.51u
xcb1p1 b1p vss cap_cmim w=57.26u l=57.26u
xcb1p2 b1p vss cap_cmim w=57.26u l=57.26u
xcb1n1 b1n vss cap_cmim w=57.26u l=57.26u
xcb1n2 b1n vss cap_cmim w=57.26u l=57.26u
xcb2p1 b2p vss cap_cmim w=57.26u l=57.26u
xcb2p2 b2p vss cap_cmim w=57.26u l=57.26u
xcb2n1 b2n vss cap_cmim w=57.26u l=57.26u
xcb2n2 b2n vss cap_cmim w=57.26u l=57.26u
xcb3p1 b3p vss cap_cmim w=57.26u l=57.26u
xcb3p2 b3p vss cap_cmim w=57.26u l=57.26u
xcb3n1 b3n vss cap_cmim w=57.26u l=57.26u
xcb3n2 b3n vss cap_cmim w=57.26u l=57.26u

* coupling capacitors, k = 0.12
xcc12p a1p a2p cap_cmim w=28.3u l=28.3u
xcc12n a1n a2n cap_cmim w=28.3u l=28.3u
xcc23p a3p a2p cap_cmim w=28.3u l=28.3u
xcc23n a3n a2n cap_cmim w=28.3u l=28.3u

* estimated wire loads
* bottom plates of the coupling mims, about 2% of their value to substrate
xpcc12p a2p vss cparasitic c=25f
xpcc12n a2n vss cparasitic c=25f
xpcc23p a2p vss cparasitic c=25f
xpcc23n a2n vss cparasitic c=25f
* routing from each core to its mims and the next cells; the wiring inside the core is extracted
xpa1p a1p vss cparasitic c=40f
xpa1n a1n vss cparasitic c=40f
xpa2p a2p vss cparasitic c=40f
xpa2n a2n vss cparasitic c=40f
xpa3p a3p vss cparasitic c=40f
xpa3n a3n vss cparasitic c=40f
xpb1p b1p vss cparasitic c=30f
xpb1n b1n vss cparasitic c=30f
xpb2p b2p vss cparasitic c=30f
xpb2n b2n vss cparasitic c=30f
xpb3p b3p vss cparasitic c=30f
xpb3n b3n vss cparasitic c=30f

* output followers
xout vdd vss a3p a3n outp outn vbp sf_buffer
.ends filter
