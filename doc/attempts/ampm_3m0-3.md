# ampm_3m0, attempt 3: more degeneration for more current

Change: on the design of commit 3b38542 (end MIMs rebalanced for the attenuators' load, which alone gave 15.9° at ff_cold), the degeneration devices were narrowed from 4 µm to 3 µm per unit of n, a loop gain near 1. At the same tuning the cells then need more current for the same gm, and the scratch cell runs gave a compression of 0.95% against 1.37% at ff_cold tuned to 3.0 MHz. The drawn core was re-extracted with the narrower devices.

Run: `signoff sim build/dev/ashtune.toml hd3 --corner ff_cold --samples 0 -j 1`, the same at tt, and ac at ff_cold, extracted core.

Figure: 10.6° at ff_cold tuned to 3.0 MHz and 5.4° at tt, but the supply at tt tuned to 4.0 MHz rose from 5.37 to 6.72 mW, over the specification's 6 mW. The change was reverted. Over the candidate cells the compression falls about as the square of the current, so 10° at ff_cold needs about 1.3 times the gyrator current of the built cell, about 6.3 mW at tt, with this architecture. The row stays in `signoff/pending` with the figure of the built design.
