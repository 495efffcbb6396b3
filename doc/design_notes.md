# Design notes

Each entry is a failure met while the first cut was brought up, with its cause and the fix. Figures are from the schematic (sg13_hv devices, estimated wire loads) unless a line says otherwise. Runs named "scratch" were plain ngspice runs of the filter at one corner outside the benches, with an ideal 8-unit follower in place of `sf_buffer` (drawn later), and are not kept.

## Tail headroom at ss_hot and 32 µA

With a tail unit of 20 µm/1 µm the tail needed 0.73 V at 125 °C and 32 µA, which left its cascode 0.18 V from a 3.0 V supply. The centre at 32 µA was 3.61 MHz against the specification's 4.0 MHz, and the gain at centre fell to −2.9 dB (scratch ac run at ss_hot). The tail unit was widened to 40 µm/1 µm, the cascode gate diode was made ten times the cascode's current density (10 µm/1.25 µm), and vcm was lowered from 0.30·vdd to 0.27·vdd. The tail then keeps 0.34 V and its cascode 0.64 V at ss_hot and 32 µA (scratch op). The cascode gates and vcm were set again later for the saturation margin at every operating point (see below).

## Input pair in triode at high current

With vbpd 0.45 V below vcm the input pair kept only 0.39 V of source-drain voltage at ss_hot and 32 µA, while its overdrive there is about 0.55 V. Its gm collapsed, and the centre at 32 µA reached only 3.51 MHz (scratch ac run). vbpd was moved to a lower tap of the vcm divider, 0.62 V below vcm at 3.0 V. The pair then keeps 0.52 V, the centre at ss_hot and 32 µA is 4.13 MHz, and the drain cascodes still keep 0.16 V at ff_cold and 4 µA, where they are in weak inversion (scratch runs). vbpd now comes from a replica of the pair instead (see below).

## Tuning range off centre

After the two fixes above the centre was 2.55 MHz at ff_cold and 4 µA (limit at most 3.0) and 4.13 MHz at ss_hot and 32 µA (limit at least 4.0), so the whole margin sat at the low end. The input diode of the bias tree was narrowed to 7.5 µm against the mirrors' 8 µm, which makes every tail 1.067 times itune and shifts both ends up by the same factor.

## Operating point with mismatch

In the 16 mismatch samples of the ac bench (`signoff sim signoff/ashtune.toml ac --corner tt`, schematic), ngspice missed the DC operating point in up to 11 runs and fell back to a transient operating point, which the benches refuse. The two gyrator loops of every resonator have a DC loop gain of (gm·rout)², about 10¹⁰ with the cascoded cells, which makes the Newton iteration stiff. More iterations (itl1) either did not help or took ten minutes, and a 1 nS shunt on every node (rshunt) moved the centre at 4 µA by 0.8% in the same bench, so neither was kept. Every ac run of the benches now starts from nodesets taken from a 20 µs power-up transient of the same circuit, and all 16 samples converge.

## Follower bandwidth at the hot corner

A follower of 1 µm length with three tail units left only 21 MHz of bandwidth into the 2 pF load at ss_hot and 4.5 µA, too close to the third harmonic of a 4 MHz tone. A length of 0.5 µm gives more gm/Id at the same width, and 160 µm/0.5 µm reached 25 MHz there (scratch follower runs, schematic). After the bias repair below, the follower into 2 pF reaches 32, 35 and 31 MHz at the currents that set 3.0 MHz at tt, ss_hot and ff_cold (7.8, 14.1 and 4.9 µA), and 19.5, 13.5 and 26.9 MHz at 4 µA (scratch ac runs of the follower alone with the bias tree, schematic, 100 points a decade). Its HD3 is below −82 dBc at 100 mV over the corners, so the filter's HD3 comes from the resonators.

## gm_block at the four corners

`signoff sim build/dev/ashtune.toml gm_block --corner C --samples 0 -j 1` for each corner, schematic, on the degenerated cell of commit fbceaa9 (`build/dev/ashtune.toml` only includes `signoff/ashtune.toml`). The cell is n = 6 with its 10 pF node, its own DDA and the next n = 6 cell as load. The tuning currents are those at which gm equals 2π·f·10 pF, so they differ from the filter's own, which the ac bench finds. Phase is the lag of Y21 against its value at 10 kHz, gds the real part of the node's Y22 over gm, and net their difference. The compression is the describing-function gm at 140 mV peak, the middle node's swing with a 100 mV input, against small signal.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| itune for 3.0 / 4.0 MHz (µA) | 7.82 / 13.5 | 11.4 / 20.4 | 6.69 / 11.4 | 6.00 / 10.2 |
| excess phase at 3.0 / 4.0 MHz (mrad) | 1.51 / 1.57 | 1.40 / 1.45 | 1.44 / 1.48 | 1.65 / 1.72 |
| gds/gm at 3.0 / 4.0 MHz (mrad) | 0.40 / 0.67 | 1.08 / 2.80 | 0.31 / 0.48 | 0.27 / 0.39 |
| net phase error at 3.0 / 4.0 MHz (mrad) | 1.11 / 0.90 | 0.33 / −1.35 | 1.13 / 1.00 | 1.38 / 1.33 |
| gm compression at 140 mV, 3.0 / 4.0 MHz (%) | −0.84 / −0.50 | −0.42 / −0.24 | −1.14 / −0.68 | −1.37 / −0.85 |
| HD3 of one cell, 100 mV at 3.0 MHz (dBc) | −56.8 | −62.8 | −54.2 | −52.5 |
| gm at 32 µA over 4 µA | 2.95 | 2.90 | 2.94 | 2.98 |
| gm and tail, n = 6 over n = 1 | 6.00, 6.00 | 6.00, 6.00 | 6.00, 6.00 | 6.00, 6.00 |

The net error stays inside the ±3 mrad that the gain window allows at every corner. The degeneration cut the excess phase from about 2.3 mrad (first cell) to about 1.5 mrad, with twice the current in wider drain cascodes, and the largest loss is still the cell's own output conductance at ss_hot at the 4.0 MHz current. The single cell's HD3 at ff_cold is −52.5 dBc against −41.2 dBc for the first cell. The tails stay linear in itune: the tuning ratio of 2.90 to 2.98 over 4 to 32 µA carries the filter's centre from at most 2.74 MHz to at least 4.63 MHz at every corner, so the steeper tail law that the plan foresaw is not needed, and the tail at 32 µA stays bounded at 1.067 times itune per unit.

## Bench traps

The cmfb deck first let a failed operating point pass, because in ngspice-45 `.options nooptran` does not stop the fallback to a transient operating point. The deck now runs `optran 1 1 1 0 10u 0` in its control block, which keeps Newton, gmin and source stepping and turns the fallback off, so a failed operating point stops the run.

The gm_block bench first held the cell's outputs at AC ground through a 1 F capacitor. Its HD3 transient stopped with "timestep too small" at 370 ns, because the capacitor's step conductance swamps the matrix. The outputs are now held by voltage sources at the levels of a free operating point, which also measure the output current.

The first planted fault, Gm2 wired uncrossed, latches every gyrator, so the function bench cannot find a tuning current and stops without a figure, which signoff does not count as a catch. The planted fault is now the end terminations sized like the gyrator cells (n = 6), which leaves a bandpass that can be tuned but spreads it: selectivity falls to 29.8 dB against the specification's 35 dB (`signoff sim` of the function bench at tt on a patched copy, schematic).

Every ac run starts from the node voltages of a 20 µs power-up transient. On KLU with no bound on the step, that transient stopped with "timestep too small" on itune in one of the 16 mismatch draws at tt (sample 7, tuned to 3.0 MHz) with the degenerated cells. Bounded to 50 ns it stopped at the nominal draw at tt instead, and on the default solver at 50 ns at ss_cold, both at 4 µA just after the supply ramp. Four failing decks were rerun by hand with ngspice: KLU at a 10 ns bound ran all four, in 6 to 9 s each, and so did the default solver at 10 and 20 ns, in 6 to 30 s; a gear integration and a tuning current ramped with the supply each failed one of them. On KLU at 10 ns, though, the headroom bench's own 30 µs power-up at ff_cold and 32 µA ran on past signoff's 30-minute time-out, where the default solver took 12 s. Both power-ups now run on the default solver at 10 ns, and only the signal transients stay on KLU.

`signoff sim signoff/ashtune.toml ac --corner tt` also runs the 16 mismatch samples, in parallel on every core. Design runs beside other work take `--samples 0` and `-j 1`, with their own `--out` folder.

## Drawing the gyrator core

`layout/gyrator_core.py` places the kit's pmosHV, nmosHV, ntap1 and ptap1 PCells and draws its own straight wires. The 28 tail units (six on each side of each transconductor, two per DDA) share one n-well on vdd and one vbp line in the order 1p 2p 1n 2n a1 1p 2p 1n 2n a2 1p 2p 1n 2n, then the same in mirror with b1 and b2 for a1 and a2, so each side of Gm1 and Gm2 and each DDA is centred on the same point of the row. A two-finger dummy on vdd closes each end of the row. Each transconductor's well sits on the cell's source node s and holds three ABBA rows with dummies at both ends tied wholly to s: the degeneration devices, the input pair and the drain cascodes. The NMOS loads and their cascodes are ABBA rows with vss dummies at their ends, and they and the DDA diodes sit inside a ptap ring on vss. The four signal nodes run on Metal3 tracks across the core, each p/n pair between two vss shields, and the eight tail source buses run between two vdd shields. Every size is a named constant at the top of the script, and the row heights follow from them. The script stops without writing a GDS when shapes of two nets touch on one metal layer.

The first full DRC run reported 24 hits of M2.b (Metal2 space or notch under 0.21 µm). The Metal2 pads that joined the pair drains and the load drains to their Metal3 straps sat 0.1 µm off the devices' own Metal2 drain straps and were joined to them by a 0.3 µm wire, which left a notch on each side. The straps were moved so that the pads overlap the drain straps, and DRC then found no violation.

The first track order put vcm beside an (14.7 fF) and vbpd beside bp (15.7 fF), found in the extraction. Both are taps of the bias divider and have no decoupling, and only one half of each node coupled into them, which converts signal into a common-mode and bias error. vss shield tracks were put between the pairs, tied to the ring at both ends. Every node now sees 0.24 fF to vcm and 1.1 to 1.2 fF to vbpd, the same for p and n.

The extracted wiring capacitance of the core's nodes (every capacitor on the net in the merged extraction, from `make extract`) is within 0.4 fF between the halves:

| Node | p (fF) | n (fF) | p − n (fF) |
|---|---|---|---|
| a | 56.00 | 56.36 | −0.36 |
| b | 55.47 | 55.70 | −0.23 |

About 17 fF of each total is the coupling between the two halves of the same node. Before the tail source buses got their vdd shields, s1p sat 18 fF below s1n. The drawn core covers 21230 µm² (`gyrator_core.area_um2` of `signoff run signoff/gyrator_core.toml`), twice the first cell's core, and pex reports 1539 fF of wiring in all.

## Signing off on merged fingers

Magic writes one device per finger, 756 in the core against 46 in the schematic. `make extract` runs `signoff extract` and then `layout/merge_fingers.tcl`, which merges the parallel fingers back into 53 devices (the schematic's 46 and seven groups of shorted dummies) and keeps every capacitor. The figures below were taken on the first cell's core. The merged and the unmerged netlists give the same core resonance within 1.2e-5 at every corner (`signoff sim signoff/gyrator_core.toml core` at each corner, once with each netlist named as `extracted =`).

| Run | Schematic | Merged extraction | Fingers split |
|---|---|---|---|
| `signoff sim signoff/gyrator_core.toml core --corner tt` | 4.2 s | 6.5 s | 33.5 s |
| `signoff sim signoff/ashtune.toml ac --corner tt --samples 0` | 55 s | 64 s | not run |

The ac runs were timed on a machine shared with other simulations, so the two figures are a few seconds uncertain.

`signoff extract` refuses to run while the file named by `extracted =` is missing or empty, and a failed run also deletes the extraction it wrote before. A clean clone has neither file, so `make extract` empties that key for the extraction step alone (`-D merged=`) and then writes the merged file.

Magic gives one dummy finger of each pair well a source area of 84.9 µm² and a perimeter of 413 µm, probably the well's tap ring. All terminals of that finger are on the well's node, so it changes no simulation, and the merge keeps it as written.

The `core` bench first listed gm_core, cmfb_dda and bias_tree as its cells beside gyrator_core. In the analog configuration a row whose bench holds a cell without layout is only met on the schematic, so `core_f0_32u` could never be judged on the drawn core. The bench now lists gyrator_core alone and includes the schematics of its drive, termination and bias tree itself, as fixtures around the drawn core.

## Saturation margin at the operating points

After a 30 µs power-up transient the first cut kept only a few millivolts of Vds − vdss in the lower NMOS load, the drain cascodes and the lower tail devices at low tuning current, and the NMOS load fell into triode at 4 µA. The cascode gates came from density-ratio diodes, which add only n·UT·ln k of drain voltage in weak inversion (about 36 mV for 4× at −40 °C) and several hundred millivolts in strong inversion, and vbpd was a fixed share of vdd that does not follow the pair's VGS. The steps below were tried in plain ngspice operating-point runs of one cell with its DDA, the bias tree and the follower, which are not kept.

- Higher density ratios alone starved the load cascodes at ss_hot and 32 µA, where the same ratio adds far more voltage.
- A self-biased cascode stack puts its own lower device about 50 mV into triode, and its voltage grew so fast with current that the tail cascodes went 162 mV into triode at ss_hot and 32 µA.
- A recentred fixed share of vdd for vbpd met 50 mV at the four locked corners (56 mV least), but left the drain cascodes 37 mV in triode at 4 µA and 8 mV above vdss at 8 µA at ff_hot_3v0.
- A vbpd sink mirrored from the itune diode went 100 mV into triode at ss_cold and 32 µA, where vbpd is about 0.15 V.
- A cascode on the sink's own reference stopped the operating point of the cmfb deck from converging at tt (gmin and source stepping failed).

In the fix every change sits in `bias_tree`. vbpc and vbnc still come from density-ratio diodes, and an rppd resistor adds a fixed current to each (about 10 µA for vbpc and 30 µA for vbnc), which lifts the cascode gate where the tuning current is low and matters little at 32 µA. vbpd comes from a replica of the pair and its drain cascode. A replica tail feeds a follower of the pair's density whose gate sits on a divider tap (vshift, 0.347·vdd), a matched diode copies vshift, and a diode-connected cascode at a quarter of the cascodes' density sets vbpd one cascode VSG below it. The sink on vbpd runs at a sixteenth of the loads' density from its own uncascoded reference. vcm rose from 0.27·vdd to 0.32·vdd (0.96 to 1.15 V).

`make headroom` runs the `headroom` bench at the four corners on the schematic. The bench reads vds and vdss of the PSP device inside every kit transistor at the end of the transient, at the tuning currents that set 3.0, 3.5 and 4.0 MHz and at 4 and 32 µA. Each cell below gives the least margin in mV over the three tuning currents, with the centre and the device (path below `xdut.xfilter`) where it falls, then the margins at 4 µA and 32 µA. The degeneration devices work in triode by design, so their group reads how far below vdss they sit. The figures are from `signoff sim build/dev/ashtune.toml headroom --corner C --schematic -j 1` at each corner on the degenerated cell, with the benches of commit 8ef0976. Where two devices tie, the one named is either.

| Group | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| bias tree | 142 (3.5, xbias.xref); 151 / 159 | 128 (3.0, xbias.xref); 132 / 141 | 115 (3.5, xbias.xref); 121 / 92 | 160 (4.0, xbias.xref); 170 / 165 |
| gm tail | 143 (4.0, xres1.xgm1.xtailp); 153 / 159 | 129 (3.0, xres1.xgm1.xtailp); 134 / 154 | 116 (3.5, xres1.xgm1.xtailp); 122 / 132 | 163 (4.0, xres1.xgm1.xtailp); 173 / 167 |
| gm tail cascode | 740 (4.0, xres1.xgm1.xtailcp); 953 / 412 | 236 (4.0, xres1.xgm1.xtailcp); 731 / 62 | 511 (4.0, xres1.xgm1.xtailcn); 715 / 204 | 1102 (4.0, xres1.xgm1.xtailcp); 1195 / 733 |
| input pair | 295 (3.0, xterm1.xinp); 287 / 296 | 239 (3.0, xgin.xinp); 217 / 242 | 398 (4.0, xgin.xinp); 398 / 384 | 309 (3.0, xterm1.xinn); 308 / 308 |
| degeneration in triode | −277 (4.0, xres1.xgm1.xdegn); −187 / −412 | −419 (4.0, xres1.xgm1.xdegp); −224 / −489 | −255 (4.0, xres1.xgm1.xdegp); −168 / −383 | −205 (4.0, xres1.xgm1.xdegn); −163 / −364 |
| drain cascode | 185 (3.0, xterm1.xcasn); 180 / 188 | 175 (3.0, xterm1.xcasn); 159 / 175 | 224 (3.0, xgin.xcasp); 220 / 229 | 185 (3.0, xterm1.xcasn); 185 / 184 |
| load | 170 (4.0, xres1.xgm2.xloadn); 301 / 45 | 61 (4.0, xterm1.xloadn); 292 / 10 | 99 (4.0, xgin.xloadn); 220 / −12 | 244 (4.0, xgin.xloadn); 315 / 65 |
| load cascode | 428 (4.0, xres2.xgm2.xlcasn); 464 / 329 | 163 (4.0, xres1.xgm1.xlcasn); 287 / 105 | 449 (4.0, xres1.xgm1.xlcasp); 488 / 356 | 593 (4.0, xres2.xgm2.xlcasp); 602 / 500 |
| dda tail | 144 (4.0, xres1.xcmfb2.xtaila); 153 / 160 | 130 (3.0, xres1.xcmfb2.xtaila); 135 / 157 | 116 (3.5, xres1.xcmfb2.xtaila); 122 / 132 | 163 (4.0, xres1.xcmfb2.xtaila); 173 / 167 |
| dda tail cascode | 811 (4.0, xres1.xcmfb2.xtailac); 999 / 522 | 347 (4.0, xres1.xcmfb2.xtailac); 782 / 196 | 576 (4.0, xres1.xcmfb2.xtailbc); 757 / 307 | 1157 (4.0, xres1.xcmfb2.xtailac); 1239 / 831 |
| dda sense pair | 838 (4.0, xres1.xcmfb2.xrefn); 934 / 706 | 560 (4.0, xres1.xcmfb2.xrefp); 775 / 489 | 800 (4.0, xres1.xcmfb2.xrefp); 891 / 681 | 1016 (4.0, xres1.xcmfb2.xrefn); 1061 / 863 |
| dda diode | 635 (3.0, xres2.xcmfb2.xdiode); 600 / 754 | 647 (3.0, xres2.xcmfb2.xdiode); 548 / 758 | 732 (3.0, xres1.xcmfb1.xdiode); 702 / 835 | 614 (3.0, xres1.xcmfb1.xdiode); 607 / 730 |
| follower source | 1337 (4.0, xout.xbiasp); 1435 / 1208 | 1064 (4.0, xout.xbiasp); 1280 / 994 | 1033 (4.0, xout.xbiasp); 1123 / 913 | 1597 (4.0, xout.xbiasn); 1642 / 1448 |
| follower | 1661 (3.0, xout.xfollowp); 1633 / 1748 | 1498 (3.0, xout.xfollowp); 1421 / 1585 | 1712 (3.0, xout.xfollowp); 1688 / 1789 | 1776 (3.0, xout.xfollown); 1770 / 1859 |

Every device that should be saturated keeps at least 61 mV at the tuning currents (the bottom NMOS load of a termination at ss_hot tuned to 4.0 MHz). At 32 µA the bottom loads are the limit: 45 mV at tt, 10 mV at ss_hot, 65 mV at ff_cold, and 12 mV into triode at ss_cold, with the tail cascodes at 62 mV at ss_hot. The filter still tunes there (centre at 32 µA of 6.27 MHz at ss_cold, ac bench), but its gm at 32 µA rests partly on a load in triode, so the top of the tuning range is the first place the degenerated cell runs out of room. The tuning currents were 7.37, 9.79 and 12.6 µA at tt, 12.8, 17.4 and 23.0 µA at ss_hot, 7.37, 9.83 and 12.7 µA at ss_cold, and 4.67, 6.17 and 7.88 µA at ff_cold. PSP reports vds after its own exchange of source and drain, so a device that conducted backwards would read as saturated, and the bench does not check the orientation. The margins at the crossings in `doc/crossings.md` were run on the first cell and have not been run again on the degenerated one.

The bench finds its devices by their schematic names, so `make headroom` runs it with `--schematic`. With the extracted core in place the devices inside the core are renumbered and the bench stops with "no device group".

## Characterising the model

The `model` bench takes every parameter of `model/gm_cell.va` from runs of one `gm_core` with its outputs held at vcm by voltage sources, so that nothing but the cell itself is on its outputs. Its DDA senses a copy of the held levels through its own sources and drives the cell's load gates, which keeps the loads at the operating point of the closed loop and reads the DDA's gate admittance apart from the cell's. The n = 6, 4 and 2 cells (gyrators, input and terminations) are characterised each at the tuning current of the run, with inputs and outputs at the level that a free operating point of one cell gives its nodes, and the follower pair into its 2 pF load. The DDAs hold the nodes about 9 mV above vcm, and the degeneration's gates sit on vcm, so a cell held at vcm itself had up to 2.7% less gm than in the filter. The model filter then carries the kit's capacitors once, the cells' own C_in and C_out, and the DDA and follower gates once per node.

The model's centre is within 0.59% of the transistors' (extracted core) at both tuning ends and all four corners, 0.47 to 0.59% over the corners (`signoff sim build/dev/ashtune.toml model --corner C --samples 0 -j 1` at each corner on commit fbceaa9). The model leaves out the extracted wiring of the core, about 47 fF on each A and B node, which puts its centre about 0.2% high.

The follower's third harmonic at 1 MHz lay in quadrature with the fundamental at every level, so the first extraction of the odd terms, which took the sign from the harmonic's phase, stopped. At 1 MHz the harmonic is dynamic, the nonlinear junction and gate capacitance charged through the follower's output resistance. The odd terms of every cell and of the follower now come from a DC transfer sweep instead (see below), which gives a fit whatever the phase of the harmonic.

After two `ac` runs in one deck, ngspice names the spectrum of a following `.noise` `noise2` and not `noise1`, so `setplot noise1` found no `onoise_spectrum`. The cell deck runs `.noise` first.

## Odd terms and dynamic range

The model's odd terms up to the seventh order come from a DC sweep of the differential input of each held cell (n = 6, 4 and 2) and of the follower pair, in a deck of its own, 80 steps each side. The fitted range is ±0.4 V peak differential at the input of every cell and ±0.8 V at the follower. It covers a 300 mV blocker plus a 100 mV carrier at the input cell and about 2.8 times the 140 mV that the middle node swings with a 100 mV carrier, and the follower is linear to ±1.2 V. At the configured reltol of 1e-4 Newton left steps of about 3e-10 A in the swept current, a few percent of a cell's cubic at ss_hot, so the sweep runs at 1e-6.

A single least-squares fit of gm·v + g3·v³ + g5·v⁵ + g7·v⁷ over ±0.4 V got the small-signal cubic wrong where the pair steers most of its tail inside the range: against a fit over ±60 mV, g3/gm was off by 8.1% at ff_cold at the current that tunes 3.0 MHz, 2.6 to 2.8% at ff_cold tuned to 4.0 MHz and at ss_cold tuned to 3.0 MHz, and 1.3% at tt tuned to 3.0 MHz. gm and g3 are now fitted over the inner quarter (±0.1 V), and g5 and g7 over the whole range with those two held. The cubic then agrees with the ±60 mV fit within 0.01% at every corner, at the cost of a poorer large-signal fit whose largest error is 0.86% of the cell's largest current at ff_cold, 0.10% at ss_cold, 0.04% at tt and under 0.001% at ss_hot. The `model` bench prints the worst of these as `odd_fit_residual_pct`.

Every model transient saves the largest differential swing at the input of each model cell, and the level searches never accept a level that takes a cell beyond its fitted range. The records of `make twotone` flag each row that does.

The dynamic range is the rms of one of two equal tones at fc ± 1.25% of the target (3.95 and 4.05 MHz tuned to 4.0 MHz) at the level where the larger in-band third-order product reaches −40 dBc, over the input-referred noise integrated over the −3 dB band at the same tuning. The transient starts its record 15 µs after the tones start, because their start rings down with about 2 µs tuned to 3.0 MHz and moved the products by 0.3 dB at 7 µs. With the first definition, by the output HD3 of one tone, the range was never reached, because the last resonator filters the harmonic and the filter limits first. With the two-tone definition the model bench gave 38.2, 40.9, 39.1 and 36.2 dB tuned to 4.0 MHz at tt, ss_hot, ss_cold and ff_cold, and 36.3, 38.7, 37.1 and 34.3 dB tuned to 3.0 MHz, with the first cell (`signoff sim` of the model bench at each corner, model on the extracted core's cells). With the degenerated cells it gives 41.2, 44.2, 42.1 and 39.0 dB tuned to 4.0 MHz and 39.1, 41.8, 40.0 and 37.1 dB tuned to 3.0 MHz (same run as the centres above): the product's level rose from 16.7 to 32.6 mV per tone at tt tuned to 4.0 MHz, and the input noise from 146 to 201 µV, so the range gained about 3 dB where the linearity alone would have given 6. The attempts at the project's 42 dB are in `doc/attempts/`. Narrowing the bottom NMOS loads to cut their noise failed twice in scratch copies (`signoff sim` of the model bench, schematic core): at 2 µm per unit the filter lost its passband at 32 µA at tt (not analysed further), and at 3 µm the noise fell only 2% while the product's level fell more, and the centre at 4 µA rose to 3.07 MHz at ff_cold, over the specification's 3.0 MHz. The loads stay at 4 µm.

Where the single-tone 1 dB compression point lies beyond the fitted range, the bench prints a plain line and leaves `level_1db_4m0_mv` or `level_1db_3m0_mv` out, so that the agreement figures of the same run stand, and the printed row reads not measured at that corner. With the first cell this happened only at ss_hot tuned to 4.0 MHz (0.25 dB at 266 mV). With the degenerated cells it happens tuned to 4.0 MHz at tt (0.16 dB at 257 mV), ss_hot and ss_cold, and tuned to 3.0 MHz at tt (0.68 dB at 267 mV) and ss_hot; the point is 264 mV tuned to 4.0 MHz at ff_cold and 268 and 209 mV tuned to 3.0 MHz at ss_cold and ff_cold.

Against the transistors at tt (tuned to 3.5 MHz, tones at 3.45 and 3.55 MHz) the model's IM3 is −46.66, −34.68 and −18.64 dBc at 10, 20 and 50 mV per tone, where the transistors give −46.72, −34.74 and −18.66 dBc (`make twotone`, records `im3_model_tt.txt` and `im3_transistors_tt.txt`). Both records start 15 µs after power-up, since at 10 µs the start-up ringing still moved the 10 mV products by 0.05 dB. The cells' cubic acts on the resonators' circulating currents, which are about Qe = 6 times the input current, and the products fall in the passband, where the filter does not reject them.

## Planted fault of the model

A slip inside `gm_core` is characterised into the model as well and leaves the agreement rows met, so the planted fault sits in `filter`, which the model filter does not read. When the node capacitors were split into squares that meet rule MIM.g, the middle A node could have taken the end nodes' two 53.51 µm squares in place of its one 70 µm square. On the model filter with that slip (scratch run of the `model` bench's ac deck at tt and 4 µA) the centre falls 4.3% to 1.970 MHz, while the gain at centre (−1.78 dB) and the bandwidth (15.9%) stay within their limits, so only the agreement row catches it. The patch is `tests/faults/middle_mim_as_end.patch`, aimed at `model_fc_4u`.

## Linearity benches

The hd3 bench takes the AM-PM and the compression from its 100 mV record at no extra transient. The small-signal reference is one ac point at exactly the tone's frequency, written by every ac run of the tuning search, because the sweep's grid is 1.2% wide and the phase near the centre moves about 13° for each 1% of frequency. The transient's phasor is referred back to time zero before it is compared, since the tone record starts one time step after a whole number of cycles, which alone is worth 1.8° at 200 samples a cycle. With the first cell, at tt the 100 mV carrier lagged its small-signal phase by 32.4° tuned to 3.0 MHz and 19.1° tuned to 4.0 MHz, and its gain was 0.066 and 0.028 dB lower (`signoff sim signoff/ashtune.toml hd3 --corner tt --samples 0`, extracted core). With the degenerated cells it lags by 8.1° and 4.9° and its gain moves by 0.004 and 0.002 dB (`signoff sim build/dev/ashtune.toml hd3 --corner tt --samples 0 -j 1`, commit fbceaa9, extracted core).

The blocker bench runs four transients of 26 µs from power-up at a 5 ns step. Its phasors are taken over 16 to 26 µs and checked against 14 to 24 µs, seven carrier cycles earlier (first 12 to 22 and 10 to 20 µs, moved out by 4 µs because the attenuators' gates settle slowest at ss_cold), and the bench stops when the two differ by more than 0.01 dB or 0.1°. With the first cell the largest drift seen was 0.0007 dB and 0.013° (the out-of-band product at ss_cold). At tt a 2 ns step moved no figure by more than 0.01 dB, 0.01° or 0.4% of the product. With the first cell the bench took 346 s of CPU at ss_cold (about 60 s for each transient and 100 s for the tuning search) and 142 s at tt, with `-j 1` (`signoff sim` of the blocker bench, extracted core, timed with `/usr/bin/time`).

The blocker goals compare the carrier with a blocker against the carrier alone at the same 50 mV. With the first cell, the carrier alone already lagged its small-signal phase by 7.2° at tt, because the gyrator cells compress on it, and with the 1.8 MHz blocker it lags by 12.9° (the records of a `signoff sim` run of the blocker bench at tt, read once against the ac point at exactly 3.5 MHz outside the bench, extracted core). Against the carrier alone the blocker therefore moves the phase by only −5.7°, while it costs 2.2 dB of gain. With the degenerated cells and attenuated end cells the blocker at 1.8 MHz moves the carrier by −0.15 dB and −2.4° at tt and by −0.31 dB and −4.7° at ff_cold (`signoff sim build/dev/ashtune.toml blocker --corner C --samples 0 -j 1`, commit fbceaa9, extracted core). The blockers at 1.8 and 6.9 MHz replace the 1.75 and 7.0 MHz of the first blocking sweep, which are harmonics of the carrier and put higher-order products coherently on it.

## Degenerated transconductor

Tuned to 3.0 MHz at ff_cold, the first cell compressed its gm by 5.0% at the 140 mV peak that the middle node swings with a 100 mV input, and the carrier's phase moved 74°. Candidate cells were compared in scratch cell runs: plain ngspice DC sweeps of one n = 6 cell with the bias tree and its DDA, its outputs held at vcm, ±0.4 V differential in 4 mV steps at every tuning current from 3 to 33 µA, outside the benches and not kept. Each candidate is read at the tuning current where its small-signal gm equals 2π·f·10 pF, and its compression is the describing-function gm at 140 mV against small signal, as `gm_block` now prints it. Pair and degeneration sizes are per unit of n, both 0.5 µm long, with one tail unit on each side.

| Cell | Compression at ff_cold, 3.0 MHz | Compression at tt, 4.0 MHz | Cell supply at tt, 4.0 MHz | gm at 32 µA over 4 µA, tt |
|---|---|---|---|---|
| first cell, pair 2 µm, one tail | −5.00% | −1.83% | 91 µA | 3.03 |
| pair 4 µm, triode degeneration 4 µm | −1.46% | −0.57% | 178 µA | 3.07 |
| pair 3 µm, triode degeneration 4 µm (built) | −1.37% | −0.51% | 181 µA | 2.91 |
| pair 3 µm, triode degeneration 3 µm | −0.95% | −0.36% | 232 µA | 2.92 |
| pair 2 µm, triode degeneration 2 µm | −0.50% | −0.18% | 401 µA | 2.68 |
| pair 16 µm, triode degeneration 4 µm | −1.40% | −0.77% | 292 µA | 3.69 |
| pair 4 µm, triode gates on the inputs | −5.37% | −1.95% | 178 µA | 3.07 |
| pair 4 µm, 4 kΩ of rppd between the sources | not converged | not reached | not reached | 1.59 |

The degeneration devices sit in series between the two sources, with their midpoint on the pair's well, and their gates on vcm give them the pair's VSG. Their conductance then follows the pair's gm over tuning, process and temperature, so the loop gain T stays near 0.75 and the tuning ratio of the cell stays close to the first cell's (2.91 against 3.03). A resistor between the sources is far more linear for its current (tt at 3.0 MHz: −0.17% at 147 µA), but its fixed conductance caps Gm at 2/R and halves the tuning exponent. It leaves a ratio of 1.59 over 4 to 32 µA, and it would need the tails to follow about the square of itune, with several times the 4.0 MHz current at 32 µA. With the triode devices the tails stay linear in itune and every row of the tuning range holds (see the results in the README). A weak-inversion pair with heavy degeneration gains nothing, because the triode devices are exponential there too, and gates on the inputs make the cell less linear than the first one.

Over the candidates the compression at ff_cold falls roughly as the square of the cell's current. The built cell takes twice the first cell's current for a fourfold cut, which keeps the filter at 5.37 mW at tt tuned to 4.0 MHz (see below) against the specification's 6 mW. The cell with 3 µm of degeneration was also run in the filter (see the AM-PM attempts in `doc/attempts/`) and drew 6.72 mW.

## Bringing up the degenerated cell

The first filter with the new cell had every node stuck near vdd at tt. The loads now carry a whole unit on each side, while the DDA's diode was still sized for half a unit, so the DDA could not pull the load gates high enough. The diode was halved to 4 µm/2 µm, the loads' own density.

At ss_hot the bottom NMOS load fell into triode from 3.5 MHz up (−102 mV of margin tuned to 4.0 MHz, `signoff sim` of the headroom bench, schematic), and the gain at centre tuned to 4.0 MHz was −2.74 dB. A narrower vbnc diode (1.5 µm) pushed the load cascode 48 mV into triode instead, so the diode was set to 2 µm and vcm was raised from 0.32·vdd to 0.345·vdd, with vshift moved alike. The NMOS stack then keeps 44 mV and 93 mV tuned to 4.0 MHz at ss_hot, and the tail cascodes give up the difference.

The gain at ss_hot tuned to 4.0 MHz was still −2.62 dB. `gm_block` at ss_hot gave gds/gm of 8.9 mrad, three times the first cell's. At twice the current the 3 µm drain cascodes had an intrinsic gain of 17.6 and the pair's source-degenerated output resistance was 40 kΩ (operating point of the gm_block deck). Drain cascodes of 6 µm and load cascodes of 8 µm/2 µm brought gds/gm to 2.8 mrad and the gain to −0.84 dB. Drain cascodes of 0.8 µm were also tried and put the pair into triode, so the cell's gm could not reach the 4.0 MHz target.

The headroom bench, run again on the finished cell at 4 and 32 µA, found the bottom NMOS load 12 mV into triode at ss_cold and 32 µA and 10 mV from it at ss_hot (`signoff sim` of the headroom bench at each corner, schematic). The vbnc diode carries one unit plus a fixed 30 µA, so its density over the loads' falls as the tuning current rises, and with it the loads' drain voltage. Narrowing the diode from 2 µm to 1.7 µm lifts vbnc most where the current is highest: in a scratch copy the loads kept 38 mV at ss_cold and 85 mV at ss_hot at 32 µA, the load cascodes 19 mV at ss_hot, and the least margin at the tuning currents rose from 61 to 88 mV (same bench); 1.5 µm put the load cascodes 47 mV into triode at ss_hot. With 1.7 µm, though, the cmfb deck's operating point at ss_cold and 4 µA no longer converged: Newton, gmin and source stepping all failed, also with more iterations (itl1 up to 1000), more gmin and source steps or KLU, while a gmin of 1e-10 or a 10 GΩ rshunt converged only some of the points. With the 2 µm diode the same operating point already took 134 s against about 25 s at the other corners. A transient operating point, which the deck turns off on purpose, left every common-mode loop without a 0 dB crossing. The diode stays at 2 µm, and the load's 12 mV of triode at ss_cold and 32 µA stays open in `signoff/pending` (`headroom_32u`); the centre there is still 6.27 MHz against the specification's 4.0 MHz.

The attenuators' gates are biased to vcm through rhigh. With 2 MΩ their common mode settled with 2.4 µs after power-up, and the blocker bench at ff_cold stopped because the carrier still moved 0.015 dB between its two windows. 1 MΩ settles with 1.2 µs, and its 130 kHz corner adds about 1% to the susceptance of the end nodes at 3 MHz.

The headroom bench's 30 µs power-up at ss_cold and 4 µA stopped with "timestep too small" at itune just after the supply ramp. The ac bench's power-up of the same circuit ran, because its 0.2 µs saving window limits the step to 4 ns. The headroom transient now holds its step to 10 ns.

With the attenuated terminations in place the compression of a 100 mV carrier turned into expansion, +0.196 dB tuned to 3.0 MHz at ff_cold (`signoff sim` of the hd3 bench, extracted core), and the passband tilted up by about 0.2 dB over ±2.3% of the centre. Each termination attenuator puts about 0.28 pF in series on its end node, which tuned the end resonators about 1.4% below the middle one, so the common compression of the gyrators moved the tilted passband across the carrier. The end MIMs were reduced from 53.51 µm to 52.63 µm squares, the passband became flat within 0.02 dB over ±2.3%, and the expansion fell to +0.003 dB.

The gain at centre sat at −0.37 dB at tt with the input and terminations at the same attenuation. The terminations' shunt capacitors were reduced from 19.4 µm to 17.9 µm squares, which lowers their attenuation by 7.5% and the gain to −0.78 dB at tt. The swing at their gates then equals the input cell's, so their compression still cancels the input cell's.

## Tuning loop

The loop locks a scaled replica of the end resonator to the excitation clock and feeds the tuning current that sets it into the bias tree's itune node, so the filter follows. Its blocks are `clock_drive` (clock buffer, drive switch), `gyrator_replica` (n = 2, a third of the end resonator), `lock_detector` (limiter and commutator) and `tuning_source` (reference, integrator, pole, tuning device, floor and ceiling), wired by `tuning_loop`. Figures below are from `signoff sim build/dev/ashtune.toml lock` or `acquire` at one corner, schematic loop blocks with the extracted core in the filter, unless a line says otherwise.

A first limiter of PMOS pairs (20 µm/0.5 µm, 100 kΩ loads) lagged the replica's B node by 32° at 4.0 MHz over four stages, 8 to 12° a stage from the Miller load of the next wide pair (zero crossings of a 16 µs transient at tt, 12.7 µA), which put the lock 4.6% off. NMOS stages of 10 µm/0.45 µm into 50 kΩ of rppd lag about 2.5° each.

From the floor at ss_hot with a 4.0 MHz clock the replica sat near 1.3 MHz, and its B node swung 0.18 mV, since the drive follows the tuning current. Four stages gave the commutator 12 mV, and the tuning current reached only 11 µA 200 µs after power-up against the 23 µA of lock. A fifth stage, a floor from the constant-gm reference instead of a resistor (the reference rises with temperature, so the floor is higher at ss_hot), and 1.5 times the charge current brought the lock time at ss_hot to 85 µs.

The reference's start-up pull-up (0.5 µm/20 µm) was stronger than its pull-down at ff_cold, held the start-up device on, and added its current to the reference (11.5 µA against 3.4 µA). The pull-up is now 0.5 µm/50 µm and the pull-down 4 µm/0.45 µm.

With lock_en low the loop's inner nodes float. The operating point of the filter's ac run then failed at tt (transient operating point, which the benches refuse), and at ff_cold even with a 1 TΩ shunt on every node. The nodes left open by an off switch are now held at vss by small NMOS switches on enb (replica A and B nodes, drive and commutator nodes, the tuning branch). The ac bench's operating point at ff_cold and 4 µA still failed without a shunt, so the decks that solve an operating point of the whole IP (`testbench::ac`, the headroom bench's vcm run) add `rshunt=1e12`, 1000 times less than the 1 nS shunt that moved the centre at 4 µA by 0.8% (see above). The ac bench gave the same centres and tuning currents with it (2.1221 MHz at 4 µA, 12.744 µA for 4.0 MHz at tt). The shunt was first set for every run of the configuration, and the hd3 bench's transient on KLU then stopped with "timestep too small" at its last point at tt, and ran through without it, so transients do not take it.

The tuning current first rippled 0.12% peak to peak at 3.0 MHz (tt), as a sawtooth at twice the clock with a fast rise at each edge, so the clock's kicks reached the output mirror after the 500 kHz pole. 3 pF on the mirror's gate (a 1 MHz pole) brought the ripple to 0.02 to 0.06%.

The AC couplings of the first limiter (six, 1 pF with 2 MΩ of rhigh, 80 kHz) led the carrier by about 9° at 3.0 MHz, and rhigh falls 20% from 27 to 125 °C. Stages 1 to 2 and 3 to 4 are now DC coupled, the rest through 2 pF.

The replica's own ac peak and the filter's centre part by the tuning current: at the filter's own tuning currents a lone replica (node MIMs a third of the end resonator's less 1%) peaks 0.82% below the centre at ff_cold tuned to 3.0 MHz (4.71 µA) and 0.2 to 0.7% above it at 7.4 µA and more (scratch ac runs of `bias_tree` and `gyrator_replica`, 2000 points a decade). An exact copy of resonator 1 at n = 6, with the input cell biased and Cc grounded, moves alike (−2.52% at ff_cold tuned to 3.0 MHz to −1.04% at ss_hot tuned to 4.0 MHz), and so does a replica with its dummy input cell biased. With the limiter's lag the first loop that locked put the filter 2.3% above a 3.0 MHz clock at tt, and at −1.1 to +1.3% over the corners after a trim of the replica's MIMs. Faster limiter stages, more charge current, half the drive and a lower floor all moved the corners together (`doc/attempts/lock_error_goal_3m0-*.md`). A bleed of about 15 nA from the integrator, which the detector must supply in lock, narrowed the spread from 2.4% to 1.7%, and the replica's MIMs are 45.12 µm and 45.88 µm squares. The lock errors of the circuit as it stands are in the README. A first trim that grew the MIMs instead of shrinking them put the lock 8.5% off at tt.

The lock bench holds the integrator at the voltage that gives the replica's own peak current through the supply ramp and lets go at 3 µs (a bench switch). With `.ic` alone the integrator moved during the ramp, to 0.3 µA of tuning current at ss_cold tuned to 3.0 MHz, and the loop had to acquire again. The integrator voltage for a tuning current comes from a slow ramp of int with the clock held low, and that ramp's supply start stopped with "timestep too small" on itune at ff_cold until its step was bounded to 10 ns.

Every loop transient bounds its step to 2 ns with clock edges of 2 ns. At 5 ns the settled tuning current at tt and 4.0 MHz came out 0.5% higher (12.732 against 12.668 µA, scratch power-up runs of the loop), about 0.25% of centre.

Lock from power-up with lock_en high, itune open and a 4.0 MHz clock took 52.7 µs at tt, 97.1 µs at ss_hot, 88.5 µs at ss_cold and 31.1 µs at ff_cold (`signoff sim` of the acquire bench at each corner, before the last 0.1% of MIM trim). After a clock step from 3.5 to 3.6 MHz the tuning current overshoots its new value by 0.39% at tt and 0.34% at ss_hot, so the loop is well damped (same bench on a scratch copy without the power-up).

The whole IP locked to a 4.0 MHz clock at tt drew 6.05 mW in one transient of the filter and the loop together (acquire bench before the last trim), against 5.37 mW for the filter with lock_en low and a 100 mV tone (hd3 bench). The replica draws 12 tail units, about 0.57 mW at the 4.0 MHz current, the limiter and reference about 0.12 mW and the tuning current itself 0.04 mW. That transient took 17 minutes at tt in CI, so the lock bench now meters the loop's blocks on a supply of their own and adds their mean to the filter's supply at the settled current with lock_en low (`power_locked`), which is the same sum without the filter's 40 µs transient on a 2 ns step.

A vcm divider of three times the resistance (11 µA instead of 34 µA) saved 74 µW and gave 5.98 mW locked in a CI run, but the cmfb deck's operating point failed at tt and the blocker bench's carrier did not settle within its 0.01 dB at every corner, so the divider is as before.

With the loop in the IP every transistor bench ran slower: the 20 µs power-up before each ac run took 104 s at ss_cold on the default solver against 29 s without the loop, with the same 2207 time points, and 15 s on KLU. The power-up now runs on KLU and falls back to the default solver when KLU fails. At zero supply every node of the off loop floats, and KLU missed that trivial operating point at ss_cold in the hd3, function and acquire benches, so the transients from power-up start from zero on every node (uic), as the supply does. The lock bench's runs with the integrator held stopped on KLU at the end of the supply ramp at ss_cold, with uic and without, once the loop's supply got a meter of its own; the default solver ran them through at twice the time, so the loop runs fall back to it when KLU stops.

The lock bench took 171 to 187 s a corner for the 4.0 MHz clock and 162 to 285 s for the 3.0 MHz one (the `lock` and `lock_3m0` benches of the `.ci/run` of revision d31312b, wall time of each run folder on 8 shared cores, transistors); the 285 s at ss_cold include the default solver's rerun after KLU stopped. The acquire bench took 796, 779, 811 and 544 s at tt, ss_hot, ss_cold and ff_cold. In the same run the clock step from 3.5 to 3.6 MHz overshot by 0.37, 0.34, 0.42 and 4.05%, and lock from power-up took 52.1, 97.5, 88.0 and 30.3 µs.

In that run the blocker bench failed at tt, ss_hot and ff_cold. The out-of-band product at 3.5 MHz, about 100 µV, moved by 1.06° and 0.034 dB over the last 2 µs at tt against the bench's 0.1° and 0.01 dB, and at ss_hot the reference transient stopped with "timestep too small" on inp at its last point, as the hd3 transient had with a shunt on every node. Rerun by hand, the failing deck gave the same 1.06° on KLU, and on the default solver the product held within 0.0001° and 0.00002 dB, in 78 s against 107 s (tt). The signal transients now run on the default solver. In the next `.ci/run` (revision 3ac0dae) the blocker passed at tt, ss_cold and ff_cold, and at ss_hot the product moved 0.119° against 0.1°, so with the loop's blocks off dozens of nodes hanging between off devices still put a figure that small near the transient's numerical noise. The same run lost the operating point of mismatch sample 16 at tt and 4 µA with KLU's and with the default solver's nodesets, and a rerun by hand with a 10 or 100 GΩ shunt failed as well. Holding the off loop's inner nodes was the next step.

The detector's three AC couplings were biased from vcm through 2 MΩ. At power-up the limiter's drains rise with the supply, kick the six coupled gates up through 2 pF, and the gates then discharge into vcm with a 4 µs time constant: about 6 µA at first into vcm's divider (about 22 kΩ), still moving vcm by a few mV over the blocker bench's windows at 16 to 26 µs. In a 20 µs power-up of the whole IP at tt (mismatch sample 16, 4 µA, scratch copy of the ac bench's deck) the coupled gates still moved 54 mV between 15 and 20 µs, and with them vcm and 869 nodes of the filter by more than 1 mV, so the nodesets taken at 20 µs were not an operating point. With lock_en low the couplings now take their bias through an NMOS switch from vcm and the coupled gates are held at vss; the limiter's sources and the x mirror's gate are held at vdd by PMOS switches on lock_en, the commutator's tail, the x and y diodes, the replica's two common-mode lines, the floor's diode and the output mirror's gate at a rail. In the same power-up only 36 nodes then moved by more than 1 mV, all inside the replica's cells, and the operating point of that sample converged from its nodesets at the first try. Those cell nodes still hang between the off tails and the cascodes, which a switch outside `gm_core` cannot reach, so the ac decks keep their 1 TΩ shunt; without it the same operating point still failed. The ac bench at tt with its 16 mismatch samples then passed on KLU's nodesets alone, and the blocker bench at ss_hot passed with its product at 51.3 µV (`signoff sim build/dev/ashtune.toml ac --corner tt` and `blocker --corner ss_hot`, schematic loop, extracted core). Every lock figure at tt moved by less than 0.01% of centre. A PMOS switch with its body at vdd first took that place: the loop's power-up then needed 300181 Newton iterations for 70 µs against 246027 before, and 37% more time, while an NMOS switch on lock_en needs 245847 (scratch power-ups of the acquire bench's deck at tt, 70 µs, `rusage`).

With the commutator's phases swapped (the planted fault) the loop leaves the lock from its held start and runs to the ceiling, but the ceiling's NMOS, 2 µm long, let the tuning current creep up by about 6% a volt while the integrator climbed to vdd at about 25 mV/µs: 50 µs after the start at tt the current still rose 3.1% between the last two windows, and the bench stopped without a figure. The ceiling now has a cascode of the same size, its gate from a diode at six times the ceiling's current density on a quarter of the reference current (0.8 µA at tt, 2.6 µW). With the integrator forced from 1.6 to 3.0 V the tuning current moves 0.2 to 0.4% where it moved 6% (scratch runs of `bias_tree` and `tuning_source` with int forced, schematic): the ceiling is 24.6 µA at tt, 29.2 µA at ss_hot, 16.1 µA at ss_cold and 22.9 µA at ff_cold, at least 1.25 times the 4.0 MHz current of every corner (23.2 µA at ss_hot, 12.9 µA at ss_cold). A lock run that has not settled at its end now runs once more from the integrator voltage where it ended. In the `.ci/run` of revision 3fcf54f, where that second run was as long as the first (40 µs), the faulted loop settled at the ceiling at tt (+39.1%) and ff_cold (+73.0%), but at ss_hot it reached the floor only 28 µs into the second run and at ss_cold it still crept 0.19% between the last windows along the ceiling's knee, with the integrator rising about 8 mV/µs, so those two runs ended without a figure. The second run is now twice as long as the first. With it the faulted loop settled at the floor at ss_hot (−59.7%) and at the ceiling at ss_cold (+12.3%) (`signoff sim` of the lock bench on a patched copy), and the acquire bench's 140 µs power-up at ss_hot settled without a second run (106.7 µs). An NMOS from int to vss gated by tc, to stop the integrator once the ceiling holds, was tried in a scratch copy and dropped: with the integrator forced it drew current only above about 1.8 V, past the knee where the current creeps, so it would not have shortened the run.

That `.ci/run` passed the spec check (47 of 47 items, 2300 s) with the loop's off-state holds: the ac bench's 16 mismatch samples, and the blocker bench at every corner. The lock bench took 208 to 235 s of wall time a corner for the 4.0 MHz clock and 183 to 279 s for the 3.0 MHz one, the step bench 364 to 387 s, the acquire bench 576 to 619 s, but about 1450 s at ss_hot, whose 120 µs power-up had not settled (lock at 106.8 µs) and ran again to 220 µs; the power-up now runs 140 µs first. The hd3 bench took 520 to 574 s a corner against 765 to 841 s in the run of 3ac0dae. signoff started the benches in the order of their first rows, the locked file's first, so the blocker bench, whose first row was then behind the loop's, started last, at 1673 to 1825 s; its row now comes second among the project's own. The planted faults took 788 s. In the next `.ci/run` (revision 8ee8972, second lock run of 80 µs, power-up of 140 µs) both configurations ended in SIGNOFF PASS: the spec check took 1695 s, with the acquire bench at 467 to 484 s a corner, the step bench 233 to 255 s, the lock bench 170 to 184 s and the lock_3m0 bench 157 to 227 s (wall time of each run folder on 8 shared cores), and the planted faults 875 s; the whole run took 43 min 18 s, over the 30 minutes aimed at. The hd3 bench took 820 to 845 s a corner in that run against 520 to 574 s in the run before with the same filter decks, so the bench times vary by half between runs on this machine.


## Run time of the checks

Before the loop, the `.ci/run` of revision f8a0886 took 18 min 48 s of wall time on 8 cores from a clean clone with an empty HOME (spec check of the filter 738 s, planted faults 361 s); that clone had no ../shared beside it, so signoff compared no locked files. The `.ci/run` of revision 0058ec1 (documents only since f8a0886), in a clean clone beside ../shared with an empty HOME, found both limits files equal to the locked ones, ended both configurations in SIGNOFF PASS and took 21 min 18 s. With the tuning loop the `.ci/run` of revision 8ee8972 (same conditions) ended both configurations in SIGNOFF PASS and took 43 min 18 s: spec check 1695 s, planted faults 875 s. Every transistor bench of the filter carries the loop's blocks (off), and a 15 µs hd3 transient at tt took 220 s with them and 108 s without (scratch decks).

With the loop in the IP the `.ci/run` took 43 to 46 minutes, and the loop's transients cost about 3.4 s a microsecond at tt whatever their step bound: at 4 ns and 8 ns a 40 µs lock run kept 35482 and 33016 of the 42662 time points it needs at 2 ns (clock edges, limiter and commutator switching), in 126 and 128 s against 147 s, and moved the settled tuning current by 0.25 and 1.3%; reltol 1e-3 on the default solver saved 20% (scratch copies of the lock bench's 4.0 MHz deck at tt; on KLU that reltol stopped with "timestep too small" at the end of the supply ramp). So the runs were shortened instead:

- Every loop run ends once settled. From two windows after its start ngspice compares the tuning current's means over the last two 8 µs windows every microsecond (`stop when` and `resume` in the control block, `lock::until`) and ends the run when they differ by less than 0.05%, half the 0.1% that `lock::settled` then allows on the same windows. The power-up ended at 73 µs at tt instead of 140 µs, lock time 54.98 µs against 55.48 µs; the step run at 58 µs instead of 72 µs, overshoot 0.40% against 0.32%; the lock runs at 40 µs (4.0 MHz) and 37 µs (3.0 MHz) at ss_hot, lock error −0.0676% and −0.847% against −0.0676% and −0.849% (`signoff sim build/dev/ashtune.toml` of each bench, schematic loop). The tuning current is taken onto a 10 ns grid as before (`meas::uniform`), since ngspice's own points hold sub-nanosecond spikes of about 1% at the clock edges that made the step's overshoot 29.5% and the ripple 2.3% on the raw points. A lock run that has not settled goes on up to 120 µs in the same run instead of starting again from its integrator; with the commutator's phases swapped and a first threshold of 0.08% it ended at 60 to 85 µs at the four corners with the same figures as before (+39.0, −59.7, +12.2 and +72.9%, scratch copy of the fault), and with 0.05% the CI run of 0b9e508 failed `lock_error_4m0` with −59.7 to +73.0%.
- The power-up that gives each ac run its nodesets lasts 10 µs instead of 20 µs (7.6 against 10.4 s at tt and 4 µA, most of it the deck's set-up), and a step of a tuning search within 10% of a current already powered up starts its operating point from that power-up's nodesets, falling back to its own power-up if that fails. The ac bench's 16 mismatch samples at tt all converged so, with gains within 0.0001 dB of the CI run's (`signoff sim build/dev/ashtune.toml ac --corner tt --samples 16`).
- The hd3 bench's 200 mV records bound their step to the record's step (T/200) instead of half of it; their hd3 moved by 0.05 to 0.06 dB at tt and ff_cold (scratch decks). The 100 mV records, which give the AM-PM, keep T/400.
- signoff splits its workers evenly among the planted faults, `-j 8` giving each two, so the lock bench's four corners under the commutator fault ran two at a time (1052 s). `make signoff` passes `-j 12`: each fault has four, and the spec check runs twelve simulations on the eight cores.

The `.ci/run` of revision 0b9e508 (the first three and `-j 12`; clean clone beside ../shared, empty HOME) ended both configurations in SIGNOFF PASS and took 32 min 52 s: spec check 1531 s, planted faults 419 s. The hd3 bench took 1162 to 1251 s a corner of it, 29% of the spec check's run-folder time, the blocker bench 559 to 627 s and the acquire bench 354 to 755 s.

The `.ci/run` of revision e29894d (with the hd3 change as well, same conditions) also ended both configurations in SIGNOFF PASS and took 33 min 11 s: spec check 1564 s, planted faults 403 s. The spec check's share did not fall with the hd3 change, so the bench times of this machine still vary by more than the change saves; the 30 minutes are not yet reached.

The `.ci/run` of revision 9ae9d78 (the lock benches reading the filter with itune open, same conditions) took 30 min 27 s: spec check 1389 s, planted faults 413 s. The core's configuration ended in SIGNOFF PASS and the filter's in SIGNOFF OPEN, with `lock_error_3m0` pending.
