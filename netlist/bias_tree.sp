.subckt bias_tree vdd vss itune vbp vbpc vbpd vbnc vcm
* tuning input, 7.5u against the mirrors' 8u for tails of 1.067 itune
xin itune itune vss vss sg13_hv_nmos w=7.5u l=4u ng=2

* pmos reference, one tail unit
xmirp vbp itune vss vss sg13_hv_nmos w=8u l=4u ng=2
xrefc vbp vbpc pref_s vdd sg13_hv_pmos w=40u l=0.5u ng=8
xref pref_s vbp vdd vdd sg13_hv_pmos w=40u l=1u ng=8

* pmos cascode gate
* the diode sees one unit plus about 10 uA from xrbpc, so at low tuning current it runs
* well above the tail's density and the tails keep 100 mV or more over vdss; at 32 uA the
* fixed share is small and the drop stays close to that of the 10x diode
xmirc vbpc itune vss vss sg13_hv_nmos w=8u l=4u ng=2
xbpc vbpc vbpc vdd vdd sg13_hv_pmos w=10u l=1.25u ng=2
xrbpc vbpc vss vss rppd w=0.5u l=400u

* nmos cascode gate
* same scheme, one unit plus about 30 uA from xrbnc: loads 90 mV or more over vdss at 4 to
* 32 uA, and their cascodes keep 100 mV or more at ss_hot and 32 uA
xsrcn nbias_t vbp vdd vdd sg13_hv_pmos w=40u l=1u ng=8
xsrcnc vbnc vbpc nbias_t vdd sg13_hv_pmos w=40u l=0.5u ng=8
xbnc vbnc vbnc vss vss sg13_hv_nmos w=3u l=2u ng=1
xrbnc vdd vbnc vss rppd w=0.5u l=140u

* common mode and drain-cascode gate from vdd
* vcm 0.32 vdd for the nodes, vbpd 0.195 vdd below it: pairs and drain cascodes keep
* 50 mV over vdss from ff_cold at 4.8 uA to ss_hot at 28 uA
xrtop vdd vcm vss rppd w=0.5u l=130.4u
xrmid vcm vbpd vss rppd w=0.5u l=37.4u
xrbot vbpd vss vss rppd w=0.5u l=24u
.ends bias_tree
