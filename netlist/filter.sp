.subckt filter vdd vss inp inn outp outn itune vcm vbp vbpc vbpd vbnc
+ cma1_o cma1_i cmb1_o cmb1_i cma2_o cma2_i cmb2_o cmb2_i cma3_o cma3_i cmb3_o cmb3_i
xbias vdd vss itune vbp vbpc vbpd vbnc vcm bias_tree

* input transconductor behind a 2:1 capacitive attenuator, twice the termination
* the attenuation doubles its linear range against blockers that reach it unfiltered
xgin vdd vss gip gin a1p a1n cma1_i vbp vbpc vbpd vbnc vcm gm_core n=4
xcinsp inp gip cap_cmim w=20u l=20u
xcinsn inn gin cap_cmim w=20u l=20u
xcinhp gip vss cap_cmim w=19.4u l=19.4u
xcinhn gin vss cap_cmim w=19.4u l=19.4u
xrinp gip vcm vss rhigh w=0.5u l=367.5u $ 1 Mohm: the gates settle with 1.2 us, and the 130 kHz corner adds 1% to the susceptance of the end nodes at 3 MHz
xrinn gin vcm vss rhigh w=0.5u l=367.5u

* three resonators
xres1 vdd vss a1p a1n b1p b1n vcm vbp vbpc vbpd vbnc cma1_o cma1_i cmb1_o cmb1_i gyrator_core
xres2 vdd vss a2p a2n b2p b2n vcm vbp vbpc vbpd vbnc cma2_o cma2_i cmb2_o cmb2_i gyrator_core
xres3 vdd vss a3p a3n b3p b3n vcm vbp vbpc vbpd vbnc cma3_o cma3_i cmb3_o cmb3_i gyrator_core

* end terminations, output tied back to input through an attenuation of 1.86
* twice the input's size with 7.5% less attenuation sets the gain near -1 dB and the
* swing at their gates equal to the input cell's, so their compressions still cancel
xterm1 vdd vss t1p t1n a1p a1n cma1_i vbp vbpc vbpd vbnc vcm gm_core n=2
xct1sp a1n t1p cap_cmim w=20u l=20u
xct1sn a1p t1n cap_cmim w=20u l=20u
xct1hp t1p vss cap_cmim w=17.9u l=17.9u
xct1hn t1n vss cap_cmim w=17.9u l=17.9u
xrt1p t1p vcm vss rhigh w=0.5u l=367.5u
xrt1n t1n vcm vss rhigh w=0.5u l=367.5u
xterm3 vdd vss t3p t3n a3p a3n cma3_i vbp vbpc vbpd vbnc vcm gm_core n=2
xct3sp a3n t3p cap_cmim w=20u l=20u
xct3sn a3p t3n cap_cmim w=20u l=20u
xct3hp t3p vss cap_cmim w=17.9u l=17.9u
xct3hn t3n vss cap_cmim w=17.9u l=17.9u
xrt3p t3p vcm vss rhigh w=0.5u l=367.5u
xrt3n t3n vcm vss rhigh w=0.5u l=367.5u

* node capacitors
* every a and b node carries 10 pF in all, so each mim is 10 pF less coupling and device load
* the end nodes also carry the termination attenuator, about 0.28 pF in series
* a mim over 5625 um2 breaks mim.g, so the end and b nodes take two squares of the same capacitance
xca1p1 a1p vss cap_cmim w=52.63u l=52.63u
xca1p2 a1p vss cap_cmim w=52.63u l=52.63u
xca1n1 a1n vss cap_cmim w=52.63u l=52.63u
xca1n2 a1n vss cap_cmim w=52.63u l=52.63u
xca2p a2p vss cap_cmim w=70.0u l=70.0u
xca2n a2n vss cap_cmim w=70.0u l=70.0u
xca3p1 a3p vss cap_cmim w=52.63u l=52.63u
xca3p2 a3p vss cap_cmim w=52.63u l=52.63u
xca3n1 a3n vss cap_cmim w=52.63u l=52.63u
xca3n2 a3n vss cap_cmim w=52.63u l=52.63u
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
