cmfb phase margin of every common-mode loop of the filter at both tuning ends
.include netlist/filter.sp

* supply, tuning current and input bias
vdd vdd 0 {vdd}
iitune vdd itune dc 4u
ritune vdd itune 20meg
citune itune 0 1p
ecm cmi 0 vcm 0 1
rinp cmi inp 1k
rinn cmi inn 1k

* filter with its 2 pF sampling load
xdut vdd 0 inp inn outp outn itune vcm vbp vbpc vbpd vbnc
+ cma1_o cma1_i cmb1_o cmb1_i cma2_o cma2_i cmb2_o cmb2_i cma3_o cma3_i cmb3_o cmb3_i filter
xloadp outp 0 cap_cmim w=36.4u l=36.4u
xloadn outn 0 cap_cmim w=36.4u l=36.4u

* tian probes, every loop closed in dc
* each voltage probe has its positive node on the load gates, where current is injected and v is read
vprobea1 cma1_i cma1_o dc 0 ac 0
iprobea1 0 cma1_i dc 0 ac 0
vprobeb1 cmb1_i cmb1_o dc 0 ac 0
iprobeb1 0 cmb1_i dc 0 ac 0
vprobea2 cma2_i cma2_o dc 0 ac 0
iprobea2 0 cma2_i dc 0 ac 0
vprobeb2 cmb2_i cmb2_o dc 0 ac 0
iprobeb2 0 cmb2_i dc 0 ac 0
vprobea3 cma3_i cma3_o dc 0 ac 0
iprobea3 0 cma3_i dc 0 ac 0
vprobeb3 cmb3_i cmb3_o dc 0 ac 0
iprobeb3 0 cmb3_i dc 0 ac 0

.control
* the transient operating point is switched off, so an operating point that
* does not converge stops the run instead of leaving a cmfb in a wrong state
optran 1 1 1 0 10u 0
save v(cma1_i) i(vprobea1) v(cmb1_i) i(vprobeb1) v(cma2_i) i(vprobea2)
+ v(cmb2_i) i(vprobeb2) v(cma3_i) i(vprobea3) v(cmb3_i) i(vprobeb3)
set margins = ( )

foreach itune 4u 32u
  alter iitune dc=$itune
  foreach loop a1 b1 a2 b2 a3 b3

    * voltage injection
    alter vprobe$loop acmag=1
    alter iprobe$loop acmag=0
    ac dec 40 10 10g
    let v1 = v(cm{$loop}_i)
    let i1 = i(vprobe{$loop})
    set first = $curplot

    * current injection
    alter vprobe$loop acmag=0
    alter iprobe$loop acmag=1
    ac dec 40 10 10g
    alter iprobe$loop acmag=0
    let v2 = v(cm{$loop}_i)
    let i2 = i(vprobe{$loop})

    * loop gain and margin
    * the phase is taken to start between -270 and 90 deg, so a loop of the wrong sign reads 180 deg short
    let t = -1/(1 - 1/(2*({$first}.i1*v2 - {$first}.v1*i2) + {$first}.v1 + i2))
    let tdb = db(t)
    let tph = cph(t)*180/pi
    if tph[0] > 90
      let tph = tph - 360
    end
    meas ac crossing when tdb=0 fall=1
    meas ac crossing_phase find tph at=crossing
    let margin = 180 + crossing_phase
    let pm_{$loop}_{$itune}_deg = margin
    let unity_{$loop}_{$itune}_mhz = crossing/1e6
    print pm_{$loop}_{$itune}_deg unity_{$loop}_{$itune}_mhz
    set margins = ( $margins "$&margin" )
  end
end

compose all_margins values $margins
let pm_min_deg = vecmin(all_margins)
print pm_min_deg
.endc
.end
