.subckt clock_drive vdd vss clk enb clkp clkn ap an vbp vbpc
* clock buffer
* clkp and clkn also steer the detector's commutator, so drive and detector switch together
xbufn clkb clk vss vss sg13_hv_nmos w=1u l=0.45u
xbufp clkb clk vdd vdd sg13_hv_pmos w=2u l=0.45u
xinvn clkp clkb vss vss sg13_hv_nmos w=2u l=0.45u
xinvp clkp clkb vdd vdd sg13_hv_pmos w=4u l=0.45u
xoutn clkn clkp vss vss sg13_hv_nmos w=2u l=0.45u
xoutp clkn clkp vdd vdd sg13_hv_pmos w=4u l=0.45u

* drive current from the tail mirror
* about a sixtieth of a tail unit for 20 mV at the a nodes in lock
xsrc dsrc vbp vdd vdd sg13_hv_pmos w=1u l=1.6u
xsrcc dcom vbpc dsrc vdd sg13_hv_pmos w=1u l=0.5u

* drive switch, into ap while clk is high
xswp ap clkn dcom vdd sg13_hv_pmos w=1u l=0.4u
xswn an clkp dcom vdd sg13_hv_pmos w=1u l=0.4u

* off state, every node the switch leaves open held at vss
xoffp ap enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xoffn an enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xoffc dcom enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xoffs dsrc enb vss vss sg13_hv_nmos w=0.5u l=0.45u
.ends clock_drive
