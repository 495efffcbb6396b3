# power_locked, attempt 2: a vcm divider of three times the resistance

Change: the rppd divider that gives vcm and vshift was made three times longer (290 kΩ, 11 µA instead of 34 µA), since its taps drive only gates and rhigh.

Run: the `.ci/run` of revision ce0e413 in a clean clone, `signoff run signoff/ashtune.toml`.

Figure: 5.98 mW at tt, which meets 6 mW. The same run lost the cmfb deck's operating point at tt and the blocker bench's carrier did not settle within 0.01 dB at any corner, so the divider was put back and the figure returns to about 6.05 mW.
