.subckt sf_buffer vdd vss inp inn outp outn vbp

* current sources
xbiasp outp vbp vdd vdd sg13_hv_pmos w=120u l=1u ng=24 $ 3 tail units: 31 MHz or more into 2 pF where tuned to 3.0 MHz
xbiasn outn vbp vdd vdd sg13_hv_pmos w=120u l=1u ng=24

* followers, body on source
xfollowp vss inp outp outp sg13_hv_pmos w=160u l=0.5u ng=16 $ gm/Id 13 to 20 at 4.5 uA, input 0.03 pF
xfollown vss inn outn outn sg13_hv_pmos w=160u l=0.5u ng=16

* n-well and wire, estimated
xwellp outp vss cparasitic c=100f
xwelln outn vss cparasitic c=100f

.ends sf_buffer
