# dynamic_range_goal_3m0, attempt 1: degenerated transconductors and attenuated end cells

Change: every gm_core got split tails and two triode PMOS in series between its sources, gated by vcm (pair 3 µm/0.5 µm, degeneration 4 µm/0.5 µm per unit of n, loop gain near 0.75), with 6 µm drain cascodes and 8 µm/2 µm load cascodes. The input cell (n = 4) sits behind a 2:1 cap_cmim attenuator and both terminations (n = 2) behind 1.86:1 (commit 3b38542). The model cells are characterised at the nodes' common mode (commit eb8f833).

Run: `signoff sim build/dev/ashtune.toml model --corner C --samples 0 -j 1` at tt, ss_hot, ss_cold and ff_cold on commit fbceaa9 (the design of commit eb8f833); the model refits its cells from the block runs of that design, and its transistor runs hold the merged extraction of the redrawn core. `build/dev/ashtune.toml` is a working configuration that only includes `signoff/ashtune.toml`.

Figure (model): 39.1 dB at tt, 41.8 dB at ss_hot, 40.0 dB at ss_cold and 37.1 dB at ff_cold tuned to 3.0 MHz, against at least 42 dB (before: 36.3, 38.7, 37.1 and 34.3 dB, CI run of revision 290c4c6). The product level rose and the noise rose with it, as for dynamic_range_goal_4m0. Missed at every corner.
