# dynamic_range_goal_4m0, attempt 2: more degeneration

Change: on the design of commit fbceaa9, the degeneration devices of every gm_core narrowed from 4 µm to 3 µm per unit of n (loop gain near 1), in a scratch copy of the tree; the cells need more current for the same gm and compress less.

Run: `signoff sim signoff/ashtune.toml model --corner C --schematic --samples 0 -j 1` at tt and ff_cold in that copy; the model refits its cells from the block runs of the changed cell, and its transistor runs hold the schematic core.

Figure (model): 42.2 dB at tt and 39.9 dB at ff_cold tuned to 4.0 MHz (from 41.2 and 39.0 dB with the built cell). The level whose product reaches −40 dBc rose from 32.6 to 40.2 mV per tone at tt tuned to 4.0 MHz, but the input noise over the band rose from 200.6 to 221.3 µV, because the loads carry the added current. The same cell took the supply at tt tuned to 4.0 MHz from 5.37 to 6.72 mW with the extracted core (`doc/attempts/ampm_3m0-3.md`), over the specification's 6 mW, so it was not kept. The ff_cold figure stays 2.1 dB short even so.
