# lock_error_goal_4m0, attempt 2: fewer and slower AC couplings in the limiter

Change: the six couplings led the carrier by about 9° at 3.0 MHz, and their rhigh falls 20% from 27 to 125 °C, which lowers the lock at ss_hot. Stages 1 to 2 and 3 to 4 were DC coupled and the three couplings left were widened to 2 pF (40 kHz).

Run: `signoff sim build/dev/ashtune.toml lock --corner C --samples 0 -j 1` at each corner, as in attempt 1. Side runs on scratch copies at ss_hot and ff_cold, 3.0 MHz: four times the charge current (−1.81% and +0.50%), half the drive current (−0.97% and +1.79%), a limiter twice as fast at the same gain (−2.17% and +0.25%), and a floor at 60% (−1.11% and +1.28%, unchanged).

Figure: 3.0 MHz −0.27% at tt, −1.11% at ss_hot, −0.55% at ss_cold, +1.28% at ff_cold; 4.0 MHz −0.36%, −0.77%, −0.52%, +0.67%. The spread grew to 2.4%. The side runs move both corners alike, so neither the limiter's lag, the charge current, the floor nor the drive sets the spread. A lone replica's peak against the filter's centre at the filter's own tuning currents (ac runs) moves from −0.82% at ff_cold tuned to 3.0 MHz to +0.69% at ss_cold tuned to 4.0 MHz, and an exact copy of resonator 1 at n = 6 moves alike (−2.52% to −1.04%): the filter's centre shifts against a single end resonator as the tuning current falls, which the replica cannot follow.
