.subckt bias_tree vdd vss itune vbp vbpc vbpd vbnc vcm
* tuning input, 7.5u against the mirrors' 8u for tails of 1.067 itune
xin itune itune vss vss sg13_hv_nmos w=7.5u l=4u ng=2

* pmos reference, one tail unit
xmirp vbp itune vss vss sg13_hv_nmos w=8u l=4u ng=2
xrefc vbp vbpc pref_s vdd sg13_hv_pmos w=40u l=0.5u ng=8
xref pref_s vbp vdd vdd sg13_hv_pmos w=40u l=1u ng=8

* pmos cascode gate
* a 10x density diode alone gives the tails only a few n*UT in weak inversion, so xrbpc
* adds about 10 uA that dominates at low tuning current and fades at 32 uA
xmirc vbpc itune vss vss sg13_hv_nmos w=8u l=4u ng=2
xbpc vbpc vbpc vdd vdd sg13_hv_pmos w=10u l=1.25u ng=2
xrbpc vbpc vss vss rppd w=0.5u l=400u

* nmos cascode gate
* one unit plus about 30 uA from xrbnc, for the same reason
xsrcn nbias_t vbp vdd vdd sg13_hv_pmos w=40u l=1u ng=8
xsrcnc vbnc vbpc nbias_t vdd sg13_hv_pmos w=40u l=0.5u ng=8
xbnc vbnc vbnc vss vss sg13_hv_nmos w=2u l=2u ng=1
xrbnc vdd vbnc vss rppd w=0.5u l=140u

* drain-cascode gate, a replica of pair and cascode
* xdfollow and xddiode match the pair at half a unit, so dbuf copies vshift,
* and vbpd sits one cascode vsg below it: the drain cascodes keep vshift - vcm
* plus the density step of xdcas, and the pairs their vsg less that
xdtail dtail vbp vdd vdd sg13_hv_pmos w=40u l=1u ng=8
xdtailc dsrc vbpc dtail vdd sg13_hv_pmos w=40u l=0.5u ng=8
xdfollow vss vshift dsrc dsrc sg13_hv_pmos w=2u l=0.5u ng=2
xddiode dbuf dbuf dsrc dsrc sg13_hv_pmos w=2u l=0.5u ng=2
xdcas vbpd vbpd dbuf dbuf sg13_hv_pmos w=8u l=0.4u ng=4 $ a quarter of the cascodes' density

* vbpd sink, half a unit
* vbpd falls to 0.15 V at ss_cold and 32 uA, so the sink runs at a sixteenth
* of the loads' density from its own reference. with a cascode on xdntail the
* filter's operating point failed from a cold start at tt (gmin and source
* stepping), and the sink's current needs no more precision than this
xdntail dgate vbp vdd vdd sg13_hv_pmos w=40u l=1u ng=8
xdnref dgate dgate vss vss sg13_hv_nmos w=128u l=2u ng=32
xdsink vbpd dgate vss vss sg13_hv_nmos w=64u l=2u ng=16

* common mode and level shift from vdd
* vcm 0.345 vdd for the nodes, vshift 0.372 vdd
* the loads run at twice the old density, so the nodes sit higher and the
* tail cascodes give up the difference, most of their margin at 32 uA and 125 C
xrtop vdd vshift vss rppd w=0.5u l=120.4u
xrmid vshift vcm vss rppd w=0.5u l=5.2u
xrbot vcm vss vss rppd w=0.5u l=66.2u
.ends bias_tree
