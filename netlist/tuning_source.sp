.subckt tuning_source vdd vss lock_en enb int itune vnb vbp vbpr
* enable
xenn enb lock_en vss vss sg13_hv_nmos w=1u l=0.45u
xenp enb lock_en vdd vdd sg13_hv_pmos w=2u l=0.45u

* replica tails on the filter's vbp while locked, off at vdd otherwise
xpass vbpr enb vbp vdd sg13_hv_pmos w=4u l=0.4u
xoff vbpr lock_en vdd vdd sg13_hv_pmos w=2u l=0.4u

* constant-gm reference, 5 uA at tt
* its current rises with temperature and falls with the resistor, which follows the
* tuning current over corners closer than a resistor alone, and it holds the limiter's gain
xrefd vref vref vdd vdd sg13_hv_pmos w=4u l=2u
xrefk vnb vref rs rs sg13_hv_pmos w=16u l=2u
xrefr vdd rs vss rppd w=0.5u l=120u
xrefm vref vnb rm vss sg13_hv_nmos w=8u l=2u ng=2
xrefn vnb vnb rn vss sg13_hv_nmos w=8u l=2u ng=2
xrefe1 rm lock_en vss vss sg13_hv_nmos w=4u l=0.45u
xrefe2 rn lock_en vss vss sg13_hv_nmos w=4u l=0.45u
xrefoff vref lock_en vdd vdd sg13_hv_pmos w=2u l=0.4u
xnboff vnb enb vss vss sg13_hv_nmos w=2u l=0.45u

* start-up, pulls vref down until vnb carries current
xsup1 start enb vdd vdd sg13_hv_pmos w=0.5u l=50u
xsup2 start vnb vss vss sg13_hv_nmos w=4u l=0.45u
xsup3 vref start vss vss sg13_hv_nmos w=0.5u l=2u
xsup4 start enb vss vss sg13_hv_nmos w=1u l=0.45u

* integrator, 10 pF in two squares under the mim size limit
xcint1 int vss cap_cmim w=57.6u l=57.6u
xcint2 int vss cap_cmim w=57.6u l=57.6u
xreset int enb vss vss sg13_hv_nmos w=1u l=0.45u

* bleed of about 15 nA, which the detector must supply in lock
* its phase offset falls as the charge current rises with itune, and so lowers the
* lock most at low currents, where a lone resonator sits furthest below the filter's centre
xbleed int vnb vss vss sg13_hv_nmos w=0.5u l=30u

* pole near 500 kHz ahead of the tuning device
xrpole int vg vss rppd w=0.5u l=314u
xcpole vg vss cap_cmim w=36.5u l=36.5u

* tuning device, a quarter of the tuning current, mirrored 1:4 into itune
* the 48 kohm degeneration sets about 70 uS from int to itune
xtune td vg ts vss sg13_hv_nmos w=10u l=2u ng=2
xrdeg ts tc vss rppd w=0.5u l=94u
xceil tx vnb vss vss sg13_hv_nmos w=16u l=2u ng=2 $ ceiling, 2 of the reference here and 8 at itune
* cascode of the ceiling, so that at the ceiling the current no longer rises with the integrator
* its gate sits at vt + 2.4 vov, from a diode at six times the ceiling's current density
* on a quarter of the reference current
xceilc tc vcas tx vss sg13_hv_nmos w=16u l=2u ng=2
xcasp vcas vref vdd vdd sg13_hv_pmos w=1u l=2u
xcasd vcas vcas vss vss sg13_hv_nmos w=0.5u l=3u
xmirr td td vdd vdd sg13_hv_pmos w=10u l=1u ng=2
xcmirr td vdd cap_cmim w=44.6u l=44.6u $ 3 pF, a 1 MHz pole against the clock's kicks on the tuning current
xmiro tout td vdd vdd sg13_hv_pmos w=40u l=1u ng=8
xout itune enb tout vdd sg13_hv_pmos w=10u l=0.4u ng=2

* floor, a replica of the tuning device at a quarter
* below 1.1 of the reference at itune it carries less than its own reference,
* and four times the deficit lifts int
xfref fe vref vdd vdd sg13_hv_pmos w=0.5u l=3.5u
xfrep fe int fs vss sg13_hv_nmos w=2.5u l=2u
xfdeg fs vss vss rppd w=0.5u l=376u
xfdiode fe fe vss vss sg13_hv_nmos w=1u l=2u
xfmir fm fe vss vss sg13_hv_nmos w=4u l=2u
xfpd fm fm vdd vdd sg13_hv_pmos w=1u l=2u
xfpush int fm vdd vdd sg13_hv_pmos w=1u l=2u

* off state, the open nodes of the reference and the tuning branch held at vss
xoffm rm enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xoffn rn enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xoffs ts enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xofft tc enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xoffo tout enb vss vss sg13_hv_nmos w=0.5u l=0.45u
* the floor's diodes and the output mirror's gate, which carry no current here, held at a rail
xofffe fe enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xofffm fm lock_en vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xofftd td lock_en vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xofftx tx enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xoffcas vcas enb vss vss sg13_hv_nmos w=0.5u l=0.45u
.ends tuning_source
