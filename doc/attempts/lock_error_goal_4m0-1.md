# lock_error_goal_4m0, attempt 1: replica trimmed to the mean lock error

Change: with the five-stage NMOS limiter (six AC couplings of 1 pF and 2 MΩ) the loop locked the filter 1.5 to 3.4% above the clock. The replica's node MIMs were made 3% smaller in area (44.83 µm and 45.58 µm squares), which raises its resonance by about the mean of that offset.

Run: `signoff sim build/dev/ashtune.toml lock --corner C --samples 0 -j 1` at each corner, schematic loop blocks, extracted core in the filter (dev configuration including `signoff/ashtune.toml`).

Figure: lock error at 3.0 MHz −0.53% at tt, −1.26% at ss_hot, −0.55% at ss_cold and +0.84% at ff_cold (4.0 MHz at tt −0.27%, ss_cold −0.23%, ff_cold +0.58%). The goal is ±0.5%. The spread of 2.1% over the corners does not depend on the trim, which moves every corner alike.
