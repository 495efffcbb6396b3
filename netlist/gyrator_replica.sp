.subckt gyrator_replica vdd vss enb ap an bp bn vcm vbp vbpc vbpd vbnc
* gyrator at a third of the core, n = 2 against 6
xgm1 vdd vss ap an bp bn cmb vbp vbpc vbpd vbnc vcm gm_core n=2
xcmfb1 vdd vss bp bn vcm cmb vbp vbpc cmfb_dda n=0.5
xgm2 vdd vss bn bp ap an cma vbp vbpc vbpd vbnc vcm gm_core n=2
xcmfb2 vdd vss ap an vcm cma vbp vbpc cmfb_dda n=0.5

* termination at a third of the filter's
* n = 2/3 has no whole finger count, so n = 1 sits behind 2.79:1 instead of 1.86:1
xterm vdd vss tp tn ap an cma vbp vbpc vbpd vbnc vcm gm_core n=1
xctsp an tp cap_cmim w=9.61u l=9.61u
xctsn ap tn cap_cmim w=9.61u l=9.61u
xcthp tp vss cap_cmim w=12.36u l=12.36u
xcthn tn vss cap_cmim w=12.36u l=12.36u
xrtp tp vcm vss rhigh w=0.5u l=895u $ 2.9 Mohm, the filter's 130 kHz corner on a third of the capacitance
xrtn tn vcm vss rhigh w=0.5u l=895u

* dummy input cell, output capacitance only
* its tails and loads stay off, so it costs no supply
xdummy vdd vss vcm vcm ap an vss vdd vbpc vbpd vbnc vcm gm_core n=1

* node capacitors, a third of the end resonator's with its coupling mim grounded
* 2% smaller, trimmed against the limiter's lag and the integrator's bleed
xcap ap vss cap_cmim w=45.12u l=45.12u
xcan an vss cap_cmim w=45.12u l=45.12u
xcbp bp vss cap_cmim w=45.88u l=45.88u
xcbn bn vss cap_cmim w=45.88u l=45.88u

* off state, the common-mode lines that the off cmfb cells leave open held at vss,
* which holds every load of the cells off
xoffa cma enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xoffb cmb enb vss vss sg13_hv_nmos w=0.5u l=0.45u

* estimated wire loads
xpap ap vss cparasitic c=15f
xpan an vss cparasitic c=15f
xpbp bp vss cparasitic c=10f
xpbn bn vss cparasitic c=10f
.ends gyrator_replica
