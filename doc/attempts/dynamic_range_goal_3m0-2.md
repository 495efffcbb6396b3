# dynamic_range_goal_3m0, attempt 2: more degeneration

Change: on the design of commit fbceaa9, the degeneration devices of every gm_core narrowed from 4 µm to 3 µm per unit of n (loop gain near 1), in a scratch copy of the tree; the cells need more current for the same gm and compress less.

Run: `signoff sim signoff/ashtune.toml model --corner C --schematic --samples 0 -j 1` at tt and ff_cold in that copy; the model refits its cells from the block runs of the changed cell, and its transistor runs hold the schematic core.

Figure (model): 40.1 dB at tt and 38.0 dB at ff_cold tuned to 3.0 MHz (from 39.1 and 37.1 dB with the built cell). The level whose product reaches −40 dBc rose from 25.1 to 30.7 mV per tone at tt tuned to 3.0 MHz, but the input noise over the band rose from 195.9 to 214.9 µV, because the loads carry the added current. The same cell took the supply at tt tuned to 4.0 MHz from 5.37 to 6.72 mW with the extracted core (`doc/attempts/ampm_3m0-3.md`), over the specification's 6 mW, so it was not kept. The ff_cold figure stays 4.0 dB short even so, and tt 1.9 dB.
