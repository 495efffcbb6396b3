# power_locked, attempt 1: a replica at n = 2 with half-size common-mode loops

Change: the replica is a third of the end resonator (n = 2 instead of 3), its two DDAs run at half a unit each (`cmfb_dda` n = 0.5), its dummy input cell is unbiased, and its tails sit on a line that lock_en pulls to vdd. The limiter's five stages and the reference run on about 33 µA from a constant-gm reference, and the tuning device carries a quarter of the tuning current.

Run: `signoff sim build/dev/ashtune.toml acquire --corner tt --samples 0 -j 1` on a scratch copy, one transient of the whole IP locked at 4.0 MHz, extracted core in the filter.

Figure: 6.05 mW at tt against 6 mW, 0.68 mW above the filter's own supply with lock_en low.
