# Design notes

Each entry is a failure met while the first cut was brought up, with its cause and the fix. Figures are from the schematic (sg13_hv devices, estimated wire loads) unless a line says otherwise. Runs named "scratch" were plain ngspice runs of the filter at one corner outside the benches, with an ideal 8-unit follower in place of `sf_buffer` (drawn later), and are not kept.

## Tail headroom at ss_hot and 32 µA

With a tail unit of 20 µm/1 µm the tail needed 0.73 V at 125 °C and 32 µA, which left its cascode 0.18 V from a 3.0 V supply. The centre at 32 µA was 3.61 MHz against the specification's 4.0 MHz, and the gain at centre fell to −2.9 dB (scratch ac run at ss_hot). The tail unit was widened to 40 µm/1 µm, the cascode gate diode was made ten times the cascode's current density (10 µm/1.25 µm), and vcm was lowered from 0.30·vdd to 0.27·vdd. The tail then keeps 0.34 V and its cascode 0.64 V at ss_hot and 32 µA (scratch op).

## Input pair in triode at high current

With vbpd 0.45 V below vcm the input pair kept only 0.39 V of source-drain voltage at ss_hot and 32 µA, while its overdrive there is about 0.55 V. Its gm collapsed, and the centre at 32 µA reached only 3.51 MHz (scratch ac run). vbpd was moved to a lower tap of the vcm divider, 0.62 V below vcm at 3.0 V. The pair then keeps 0.52 V, the centre at ss_hot and 32 µA is 4.13 MHz, and the drain cascodes still keep 0.16 V at ff_cold and 4 µA, where they are in weak inversion (scratch runs).

## Tuning range off centre

After the two fixes above the centre was 2.55 MHz at ff_cold and 4 µA (limit at most 3.0) and 4.13 MHz at ss_hot and 32 µA (limit at least 4.0), so the whole margin sat at the low end. The input diode of the bias tree was narrowed to 7.5 µm against the mirrors' 8 µm, which makes every tail 1.067 times itune and shifts both ends up by the same factor.

## Operating point with mismatch

In the 16 mismatch samples of the ac bench (`signoff sim signoff/ashtune.toml ac --corner tt`, schematic), ngspice missed the DC operating point in up to 11 runs and fell back to a transient operating point, which the benches refuse. The two gyrator loops of every resonator have a DC loop gain of (gm·rout)², about 10¹⁰ with the cascoded cells, which makes the Newton iteration stiff. More iterations (itl1) either did not help or took ten minutes, and a 1 nS shunt on every node (rshunt) moved the centre at 4 µA by 0.8% in the same bench, so neither was kept. Every ac run of the benches now starts from nodesets taken from a 20 µs power-up transient of the same circuit, and all 16 samples converge.

## Follower bandwidth at the hot corner

A follower of 1 µm length with three tail units left only 21 MHz of bandwidth into the 2 pF load at ss_hot and 4.5 µA, too close to the third harmonic of a 4 MHz tone. A length of 0.5 µm gives more gm/Id at the same width, and 160 µm/0.5 µm reaches 25 MHz there and 39 MHz at the currents that set 3.0 MHz (scratch follower runs, schematic). Its HD3 is below −82 dBc at 100 mV over the corners, so the filter's HD3 comes from the resonators.

## gm_block at the four corners

`signoff sim signoff/ashtune.toml gm_block --corner C` for each corner, schematic. The cell is n = 6 with its 10 pF node, its own DDA and the next n = 6 cell as load. The tuning currents are those at which gm equals 2π·f·10 pF, so at ss and ff they differ from the filter's own, which the ac bench finds. Phase is the lag of Y21 against its value at 10 kHz, gds the real part of the node's Y22 over gm, and net their difference.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| itune for 3.0 / 4.0 MHz (µA) | 7.95 / 13.6 | 12.0 / 23.0 | 6.77 / 11.6 | 5.99 / 10.1 |
| excess phase at 3.0 / 4.0 MHz (mrad) | 2.26 / 2.32 | 2.15 / 2.18 | 2.24 / 2.29 | 2.40 / 2.46 |
| gds/gm at 3.0 / 4.0 MHz (mrad) | 1.01 / 1.25 | 1.95 / 4.24 | 0.75 / 0.86 | 1.00 / 1.05 |
| net phase error at 3.0 / 4.0 MHz (mrad) | 1.25 / 1.07 | 0.20 / −2.06 | 1.48 / 1.43 | 1.41 / 1.42 |
| HD3 of one cell, 100 mV at 3.0 MHz (dBc) | −45.6 | −52.0 | −42.9 | −41.0 |
| gm and tail, n = 6 over n = 1 | 6.00, 6.00 | 6.00, 6.00 | 6.00, 6.00 | 6.00, 6.00 |

The net error stays inside the ±3 mrad that the gain window allows at every corner. The largest loss is at ss_hot and 23 µA, where the node's conductance is 1.06 µS and flat from 10 kHz to 4 MHz, so it is the cell's own output conductance at high current and 125 °C. The single cell's HD3 at ff_cold is −41 dBc, while the filter's output reads −56.6 dBc there, because the harmonics made at A1 and A2 are filtered by the later resonators.

## Bench traps

The cmfb deck first let a failed operating point pass, because in ngspice-45 `.options nooptran` does not stop the fallback to a transient operating point. The deck now runs `optran 1 1 1 0 10u 0` in its control block, which keeps Newton, gmin and source stepping and turns the fallback off, so a failed operating point stops the run.

The gm_block bench first held the cell's outputs at AC ground through a 1 F capacitor. Its HD3 transient stopped with "timestep too small" at 370 ns, because the capacitor's step conductance swamps the matrix. The outputs are now held by voltage sources at the levels of a free operating point, which also measure the output current.

The first planted fault, Gm2 wired uncrossed, latches every gyrator, so the function bench cannot find a tuning current and stops without a figure, which signoff does not count as a catch. The planted fault is now the end terminations sized like the gyrator cells (n = 6), which leaves a bandpass that can be tuned but spreads it: selectivity falls to 29.8 dB against the specification's 35 dB (`signoff sim` of the function bench at tt on a patched copy, schematic).

## Drawing the gyrator core

`layout/gyrator_core.py` places the kit's pmosHV, nmosHV, ntap1 and ptap1 PCells and draws its own straight wires. The sixteen tail units (eight per transconductor, two per DDA) share one n-well on vdd and one vbp line in the order 1 2 1 2 a1 1 2 a2 b2 2 1 b1 2 1 2 1, so Gm1, Gm2 and each DDA are centred on the same point of the row. Each input pair is drawn ABBA above its ABBA drain cascodes in its own well on the cell's source node, with a two-finger dummy at each end whose terminals all sit on that node. The NMOS loads, their cascodes and the DDA diodes sit inside a ptap ring on vss. The four signal nodes run on Metal3 tracks across the core, each p/n pair between two vss shields. The script stops without writing a GDS when shapes of two nets touch on one metal layer.

The first full DRC run reported 24 hits of M2.b (Metal2 space or notch under 0.21 µm). The Metal2 pads that joined the pair drains and the load drains to their Metal3 straps sat 0.1 µm off the devices' own Metal2 drain straps and were joined to them by a 0.3 µm wire, which left a notch on each side. The straps were moved so that the pads overlap the drain straps, and DRC then found no violation.

The first track order put vcm beside an (14.7 fF) and vbpd beside bp (15.7 fF), found in the extraction. Both are taps of the bias divider and have no decoupling, and only one half of each node coupled into them, which converts signal into a common-mode and bias error. vss shield tracks were put between the pairs, tied to the ring at both ends. Every node now sees 0.24 fF to vcm and 1.1 to 1.2 fF to vbpd, the same for p and n.

The extracted capacitance of the core's nodes (every capacitor on the net in `build/extracted/gyrator_core.spice`, from `make extract`) is within 0.5 fF between the halves:

| Node | p (fF) | n (fF) | p − n (fF) |
|---|---|---|---|
| a | 46.99 | 47.45 | −0.46 |
| b | 46.57 | 46.68 | −0.11 |

About 15 fF of each total is the coupling between the two halves of the same node. The drawn core covers 9621 µm² (`gyrator_core.area_um2` of `signoff run signoff/gyrator_core.toml`), and pex reports 874.6 fF of wiring in all.

## Signing off on merged fingers

Magic writes one device per finger, 488 in the core against 38 in the schematic. `make extract` runs `signoff extract` and then `layout/merge_fingers.tcl`, which merges the parallel fingers back into 42 devices (the schematic's 38 and four groups of shorted dummies) and keeps every capacitor. The merged and the unmerged netlists give the same core resonance within 1.2e-5 at every corner (`signoff sim signoff/gyrator_core.toml core` at each corner, once with each netlist named as `extracted =`).

| Run | Schematic | Merged extraction | Fingers split |
|---|---|---|---|
| `signoff sim signoff/gyrator_core.toml core --corner tt` | 4.2 s | 6.5 s | 33.5 s |
| `signoff sim signoff/ashtune.toml ac --corner tt --samples 0` | 55 s | 64 s | not run |

The ac runs were timed on a machine shared with other simulations, so the two figures are a few seconds uncertain.

`signoff extract` refuses to run while the file named by `extracted =` is missing or empty, and a failed run also deletes the extraction it wrote before. A clean clone has neither file, so `make extract` empties that key for the extraction step alone (`-D merged=`) and then writes the merged file.

Magic gives one dummy finger of each pair well a source area of 84.9 µm² and a perimeter of 413 µm, probably the well's tap ring. All terminals of that finger are on the well's node, so it changes no simulation, and the merge keeps it as written.

The `core` bench first listed gm_core, cmfb_dda and bias_tree as its cells beside gyrator_core. In the analog configuration a row whose bench holds a cell without layout is only met on the schematic, so `core_f0_32u` could never be judged on the drawn core. The bench now lists gyrator_core alone and includes the schematics of its drive, termination and bias tree itself, as fixtures around the drawn core.
