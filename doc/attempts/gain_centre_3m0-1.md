# gain_centre_3m0, attempt 1: gain set by the attenuation ratio of input and terminations

Change: the input cell (n = 4) sits behind a 2:1 cap_cmim attenuator and both terminations (n = 2) behind 1.86:1, 7.5% less attenuation than the input's, so that the stronger terminations lower the external Q and set the gain near −0.8 dB; the end MIMs (52.63 µm squares) were rebalanced for the attenuators' load, and every gm_core is degenerated (commit 3b38542).

Run: `signoff sim build/dev/ashtune.toml ac --corner C --samples 0 -j 1` at ss_hot, ss_cold and ff_cold and `signoff sim build/dev/ashtune.toml ac --corner tt -j 2` (nominal run beside 16 mismatch samples) on commit fbceaa9 (the design of commit eb8f833), with the merged extraction of the redrawn core; `build/dev/ashtune.toml` is a working configuration that only includes `signoff/ashtune.toml`.

Figure: −0.78 dB at tt, −0.99 dB at ss_hot, −0.75 dB at ss_cold and −0.74 dB at ff_cold tuned to 3.0 MHz, against −2 to 0 dB (before: +0.37, +0.05, +0.35 and +0.49 dB, CI run of revision 290c4c6). Met at every corner; the row binds from this change on.
