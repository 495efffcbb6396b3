# dynamic_range_goal_4m0, attempt 1: degenerated transconductors and attenuated end cells

Change: every gm_core got split tails and two triode PMOS in series between its sources, gated by vcm (pair 3 µm/0.5 µm, degeneration 4 µm/0.5 µm per unit of n, loop gain near 0.75), with 6 µm drain cascodes and 8 µm/2 µm load cascodes. The input cell (n = 4) sits behind a 2:1 cap_cmim attenuator and both terminations (n = 2) behind 1.86:1 (commit 3b38542). The model cells are characterised at the nodes' common mode (commit eb8f833).

Run: `signoff sim build/dev/ashtune.toml model --corner C --samples 0 -j 1` at tt, ss_hot, ss_cold and ff_cold on commit fbceaa9 (the design of commit eb8f833); the model refits its cells from the block runs of that design, and its transistor runs hold the merged extraction of the redrawn core. `build/dev/ashtune.toml` is a working configuration that only includes `signoff/ashtune.toml`.

Figure (model): 41.2 dB at tt, 44.2 dB at ss_hot, 42.1 dB at ss_cold and 39.0 dB at ff_cold tuned to 4.0 MHz, against at least 42 dB (before: 38.2, 40.9, 39.1 and 36.2 dB, CI run of revision 290c4c6). The level whose in-band product reaches −40 dBc rose from 16.7 mV (peak, from the earlier run's range and noise) to 32.6 mV per tone at tt, but the input noise over the band rose from 146 to 201 µV (model, tt): the attenuators refer the noise of the input cell and the terminations to the input with twice their gain, and the loads of the degenerated gyrator cells carry twice the current for the same gm. Missed at tt and ff_cold.
