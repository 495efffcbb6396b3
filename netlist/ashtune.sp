.subckt ashtune vdd vss inp inn outp outn itune vcm clk lock_en
xfilter vdd vss inp inn outp outn itune vcm vbp vbpc vbpd vbnc
+ cm1a cm1a cm1b cm1b cm2a cm2a cm2b cm2b cm3a cm3a cm3b cm3b filter

* tuning loop on the filter's bias lines, off with lock_en low
xloop vdd vss clk lock_en itune vcm vbp vbpc vbpd vbnc tuning_loop
.ends ashtune
