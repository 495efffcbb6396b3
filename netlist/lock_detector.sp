.subckt lock_detector vdd vss lock_en enb bp bn clkp clkn int vcm vnb vbp vbpc
* limiter, five nmos stages of gain 3.5 on tails from the loop's reference
* the 0.3 mV at the b nodes of a replica far below the clock still switches the commutator
* stages 1 to 2 and 3 to 4 are dc coupled, each stage's offset staying far inside
* the next one's range, and the others through 2 pF and 2 Mohm of rhigh, whose
* 40 kHz corner leads the carrier by under 1 degree, so its tempco barely moves the lock

* the couplings' bias, vcm while locked; with lock_en low it is cut from vcm and the
* coupled gates are held at vss, so the couplings draw no charge from vcm at power-up
* an nmos switch: a pmos one, its body at vdd, cost the loop's transients 22% more newton iterations
xvcm vcmd lock_en vcm vss sg13_hv_nmos w=1u l=0.45u

* limiter stages 1 and 2, from the replica's b nodes
xt1 s1 vnb vss vss sg13_hv_nmos w=12.8u l=2u ng=2
xp1 o1n bp s1 vss sg13_hv_nmos w=10u l=0.45u ng=2
xn1 o1p bn s1 vss sg13_hv_nmos w=10u l=0.45u ng=2
xr1p vdd o1p vss rppd w=0.5u l=98u
xr1n vdd o1n vss rppd w=0.5u l=98u

xt2 s2 vnb vss vss sg13_hv_nmos w=12.8u l=2u ng=2
xp2 o2n o1p s2 vss sg13_hv_nmos w=10u l=0.45u ng=2
xn2 o2p o1n s2 vss sg13_hv_nmos w=10u l=0.45u ng=2
xr2p vdd o2p vss rppd w=0.5u l=98u
xr2n vdd o2n vss rppd w=0.5u l=98u

* coupling to stage 3
xc3p o2p i3p cap_cmim w=36.5u l=36.5u
xc3n o2n i3n cap_cmim w=36.5u l=36.5u
xb3p i3p vcmd vss rhigh w=0.5u l=617u
xb3n i3n vcmd vss rhigh w=0.5u l=617u

* limiter stages 3 and 4
xt3 s3 vnb vss vss sg13_hv_nmos w=12.8u l=2u ng=2
xp3 o3n i3p s3 vss sg13_hv_nmos w=10u l=0.45u ng=2
xn3 o3p i3n s3 vss sg13_hv_nmos w=10u l=0.45u ng=2
xr3p vdd o3p vss rppd w=0.5u l=98u
xr3n vdd o3n vss rppd w=0.5u l=98u

xt4 s4 vnb vss vss sg13_hv_nmos w=12.8u l=2u ng=2
xp4 o4n o3p s4 vss sg13_hv_nmos w=10u l=0.45u ng=2
xn4 o4p o3n s4 vss sg13_hv_nmos w=10u l=0.45u ng=2
xr4p vdd o4p vss rppd w=0.5u l=98u
xr4n vdd o4n vss rppd w=0.5u l=98u

* coupling to stage 5
xc5p o4p i5p cap_cmim w=36.5u l=36.5u
xc5n o4n i5n cap_cmim w=36.5u l=36.5u
xb5p i5p vcmd vss rhigh w=0.5u l=617u
xb5n i5n vcmd vss rhigh w=0.5u l=617u

* limiter stage 5
xt5 s5 vnb vss vss sg13_hv_nmos w=12.8u l=2u ng=2
xp5 o5n i5p s5 vss sg13_hv_nmos w=10u l=0.45u ng=2
xn5 o5p i5n s5 vss sg13_hv_nmos w=10u l=0.45u ng=2
xr5p vdd o5p vss rppd w=0.5u l=98u
xr5n vdd o5n vss rppd w=0.5u l=98u

* coupling to the commutator
xc6p o5p i6p cap_cmim w=36.5u l=36.5u
xc6n o5n i6n cap_cmim w=36.5u l=36.5u
xb6p i6p vcmd vss rhigh w=0.5u l=617u
xb6n i6n vcmd vss rhigh w=0.5u l=617u

* commutator pair, tail from the tail mirror
* about 1/53 of a tail unit, so the charge current follows the tuning current
xct ct vbp vdd vdd sg13_hv_pmos w=1.5u l=2u
xctc cs vbpc ct vdd sg13_hv_pmos w=0.5u l=1u
xgp d1 i6p cs cs sg13_hv_pmos w=4u l=1u ng=2
xgn d2 i6n cs cs sg13_hv_pmos w=4u l=1u ng=2

* commutator switches
xq1 x clkn d1 cs sg13_hv_pmos w=1u l=0.4u
xq2 y clkn d2 cs sg13_hv_pmos w=1u l=0.4u
xq3 y clkp d1 cs sg13_hv_pmos w=1u l=0.4u
xq4 x clkp d2 cs sg13_hv_pmos w=1u l=0.4u

* x sources into int, y sinks from it
xdx x x vss vss sg13_hv_nmos w=1u l=4u
xdy y y vss vss sg13_hv_nmos w=1u l=4u
xmy int y vss vss sg13_hv_nmos w=1u l=4u
xmx px x vss vss sg13_hv_nmos w=1u l=4u
xpx px px vdd vdd sg13_hv_pmos w=1u l=4u
xpo po px vdd vdd sg13_hv_pmos w=1u l=4u
xpoc int vbpc po vdd sg13_hv_pmos w=1u l=1u

* off state, every node that the off tails and switches leave open held at a rail
* the replica's b nodes, the coupled gates and the commutator's nodes at vss
xoffp bp enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xoffn bn enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xoffs cs enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xoff1 d1 enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xoff2 d2 enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xoffo po enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xoffct ct enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xoffx x enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xoffy y enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xoff3p i3p enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xoff3n i3n enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xoff5p i5p enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xoff5n i5n enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xoff6p i6p enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xoff6n i6n enb vss vss sg13_hv_nmos w=0.5u l=0.45u
* the limiter's sources and the x mirror's gate at vdd, where their pairs and devices are off
xoffs1 s1 lock_en vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xoffs2 s2 lock_en vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xoffs3 s3 lock_en vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xoffs4 s4 lock_en vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xoffs5 s5 lock_en vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xoffpx px lock_en vdd vdd sg13_hv_pmos w=0.5u l=0.4u
.ends lock_detector
