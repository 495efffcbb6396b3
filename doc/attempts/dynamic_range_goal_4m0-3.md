# dynamic_range_goal_4m0, attempt 3: quieter loads

Change: on the design of commit fbceaa9, in a scratch copy of the tree, the bottom NMOS loads of every gm_core narrowed so that their gm, and with it their share of the noise, falls at the same current: first from 4 µm to 2 µm per unit of n, then to 3 µm (both 2 µm long).

Run: `signoff sim signoff/ashtune.toml model --corner C --schematic --samples 0 -j 1` at tt and ff_cold in that copy, for each width; the model refits its cells from the block runs of the changed cell, and its transistor runs hold the schematic core.

Figure (model): with 2 µm loads the transistor filter lost its passband at 32 µA at tt (the bench stopped with no −3 dB edge: the response peaked at −118 dB at the sweep's 30 MHz end), so no range was measured. With 3 µm loads: 40.9 dB at tt tuned to 4.0 MHz, from 41.2 dB: the input noise over the band fell from 200.6 to 196.6 µV, but the level whose product reaches −40 dBc fell from 32.6 to 30.8 mV per tone. At ff_cold the centre at 4 µA rose to 3.07 MHz, over the specification's 3.0 MHz, so the filter could not be tuned to 3.0 MHz there. Neither width was kept. With the two earlier attempts this shows the row out of reach inside 6 mW with this architecture: the range is least at ff_cold, where the pair's overdrive is least, and attempt 2 bought 0.9 dB there for a quarter more supply at tt.
