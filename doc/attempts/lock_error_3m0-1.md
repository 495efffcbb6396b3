# lock_error_3m0, attempt 1: replica trim, limiter couplings and integrator bleed

Change: the first loop that locked (five NMOS limiter stages, replica MIMs a third of the end resonator's less 1%) put the filter 2.3% above a 3.0 MHz clock at tt, and a first trim of the replica's MIMs was made in the wrong direction (+6% area, +8.5%). The trims, the limiter's couplings and the integrator bleed of `lock_error_goal_3m0-1.md` to `-3.md` followed.

Run: `signoff sim build/dev/ashtune.toml lock --corner C --samples 0 -j 1` at each corner, schematic loop blocks, extracted core in the filter.

Figure: from +2.3% at tt to the figures of `lock_error_goal_3m0-3.md`, within ±1.0% at every corner at 3.0 and 4.0 MHz but for ss_hot at 3.0 MHz (−1.05%), which the last trim of 0.1% of MIM area centres; the CI run of the README gives the figures on the final squares.
