# ampm_3m0, attempt 2: lower external Q

Change: the terminations' shunt capacitors went from 19.4 µm to 17.9 µm squares, 7.5% less attenuation, so that the stronger terminations lower the external Q and the gain at centre by about 0.6 dB. The aim was a flatter phase near the centre and a smaller swing on the resonators, both of which should cut the phase moved by a given shift of the resonances.

Run: `signoff sim build/dev/ashtune.toml hd3 --corner ff_cold --samples 0 -j 1`, and ac at tt and ss_hot, extracted core, working tree before commit 3b38542.

Figure: 16.6° at ff_cold tuned to 3.0 MHz, no change. The gain at centre fell from −0.37 to −0.95 dB at tt, but the bandwidth narrowed from 17.1% to 16.7%, so the resonators were left under-coupled and the phase slope at the centre did not fall. The change was kept because it centres the gain in its goal window.
