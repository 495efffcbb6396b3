# ampm_4m0, attempt 1: degenerated transconductors and attenuated end cells

Change: every gm_core got split tails and two triode PMOS in series between its sources, gated by vcm (pair 3 µm/0.5 µm, degeneration 4 µm/0.5 µm per unit of n, loop gain near 0.75), with 6 µm drain cascodes and 8 µm/2 µm load cascodes. The input cell (n = 4) sits behind a 2:1 cap_cmim attenuator and both terminations (n = 2) behind 1.86:1, so that the cells that see out-of-band tones unfiltered have twice the linear range and the gain's cancellation between input and terminations holds (commit 3b38542). The model cells are characterised at the nodes' common mode, and the blocker windows start after 14 µs of settling (commit eb8f833). The core was redrawn for the new cell and re-extracted.

Run: `signoff sim build/dev/ashtune.toml hd3 --corner C --samples 0 -j 1` at tt, ss_hot, ss_cold and ff_cold on commit fbceaa9 (the design of commit eb8f833), with the merged extraction of the redrawn core; `build/dev/ashtune.toml` is a working configuration that only includes `signoff/ashtune.toml`.

Figure: −4.86° at tt, −1.89° at ss_hot, −5.41° at ss_cold and −9.82° at ff_cold tuned to 4.0 MHz, against ±10° (before: −19.1°, −6.8°, −22.7° and −42.5°, CI run of revision 290c4c6). Met at every corner; the row binds from this change on. The margin at ff_cold is 0.18°.
