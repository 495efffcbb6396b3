.subckt tuning_loop vdd vss clk lock_en itune vcm vbp vbpc vbpd vbnc
xsource vdd vss lock_en enb int itune vnb vbp vbpr tuning_source
xdrive vdd vss clk enb clkp clkn rap ran vbpr vbpc clock_drive
xreplica vdd vss enb rap ran rbp rbn vcm vbpr vbpc vbpd vbnc gyrator_replica
xdetect vdd vss lock_en enb rbp rbn clkp clkn int vcm vnb vbpr vbpc lock_detector
.ends tuning_loop
