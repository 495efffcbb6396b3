# ampm_3m0, attempt 1: degenerated transconductors

Change: every gm_core got split tails (one unit a side) and two triode PMOS in series between the sources, gated by vcm (pair 3 µm/0.5 µm, degeneration 4 µm/0.5 µm per unit of n), with the drain and load cascodes widened for the doubled current. The input cell (n = 4) and the terminations (n = 2) sit behind 2:1 capacitive attenuators. The drawn core follows the cell.

Run: `signoff sim build/dev/ashtune.toml hd3 --corner ff_cold --samples 0 -j 1` and the same at tt, extracted core, on the working tree that became commit 3b38542 before its gain and MIM changes (dev configuration including `signoff/ashtune.toml`).

Figure: the 100 mV carrier lags its small-signal phase by 16.6° at ff_cold tuned to 3.0 MHz (was 73.9°) and by 8.3° at tt (was 32.4°). The goal is 10°. The compression of one cell at the node swing of a 100 mV input fell from 5.0% to 1.37% at ff_cold (scratch cell runs, see `doc/design_notes.md`).
