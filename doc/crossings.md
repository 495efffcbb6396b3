# Crossings

The locked corners of ashtune take slow transistors hot and cold at 3.0 V, and fast transistors cold at 3.6 V, each with passives of the same sense. The specification also asks for each block's shortest bench once at the crossings that its ranges allow: slow and cold, fast and hot at the low supply, and passives against the transistors. These runs are not part of CI. They are held in `crossings/crossings.toml`, a configuration of kind models outside `signoff/` that repeats the cells, spice options and benches (ac, cmfb, gm_block, headroom) of `signoff/ashtune.toml` with its own corners.

| Corner | Process | Supply | Temperature | res, cap, hbt | Case |
|---|---|---|---|---|---|
| ss_cold | ss | 3.0 V | −40 °C | wcs | slow and cold, the locked corner, for reference |
| ff_hot_3v0 | ff | 3.0 V | 125 °C | bcs | fast and hot at the low supply |
| ss_cold_bcs | ss | 3.0 V | −40 °C | bcs | fast passives against slow transistors |
| ff_cold_wcs | ff | 3.6 V | −40 °C | wcs | slow passives against fast transistors |

## Running

```
make crossings
```

The target runs `signoff sim crossings/crossings.toml BENCH --corner C --schematic` for every bench and corner, each into `build/signoff/crossings.BENCH.C`, carries on when one run fails and fails at the end. The headroom bench finds its devices by their schematic names, which is why the runs use `--schematic`.

## Results

The figures below come from one run of `make crossings` on 2026-12-23 at revision 7255f6e, on the schematic (sg13_hv devices with junction areas and estimated wire loads). Limits are the specification's. The net phase error of one cell is the architecture's budget, not a limit of the specification, and the saturation margins are the design rule that the headroom bench checks.

| Figure | Limit | ss_cold | ff_hot_3v0 | ss_cold_bcs | ff_cold_wcs |
|---|---|---|---|---|---|
| centre at 4 µA (MHz) | ≤ 3.0 | 2.08 | 1.88 | 2.53 | 2.20 |
| centre at 32 µA (MHz) | ≥ 4.0 | 6.24 | 5.53 | 7.61 | 6.63 |
| tuning current for 3.0 / 4.0 MHz (µA) | | 7.71 / 13.1 | 9.13 / 15.9 | 5.39 / 9.05 | 6.95 / 11.8 |
| gain at centre, 3.0 / 4.0 MHz (dB) | −3 to +1 | 0.31 / 0.28 | 0.10 / −0.16 | 0.41 / 0.41 | 0.33 / 0.30 |
| −3 dB bandwidth, 3.0 / 4.0 MHz (%) | 12 to 22 | 17.7 / 17.7 | 17.6 / 17.5 | 17.7 / 17.7 | 17.7 / 17.7 |
| rejection at 0.5× / 2×, 3.0 MHz (dB) | ≥ 35 | 68.5 / 45.0 | 68.4 / 44.9 | 68.7 / 45.2 | 68.6 / 45.1 |
| rejection at 0.5× / 2×, 4.0 MHz (dB) | ≥ 35 | 68.5 / 45.0 | 68.1 / 44.7 | 68.6 / 45.2 | 68.5 / 45.0 |
| input noise over the passband, 4.0 MHz (µVrms) | ≤ 300 | 124 | 189 | 132 | 121 |
| least CMFB phase margin, 4 and 32 µA (deg) | ≥ 45 | 85.0 | 83.3 | 83.9 | 84.6 |
| net phase error of one n = 6 cell, 3.0 / 4.0 MHz (mrad) | within ±3 | 1.92 / 1.83 | 0.11 / −1.77 | 1.93 / 1.85 | 2.02 / 1.95 |
| HD3 of one n = 6 cell, 100 mV at 3.0 MHz (dBc) | | −42.8 | −50.6 | −42.8 | −41.2 |
| least Vds − vdss at the 3.0, 3.5 and 4.0 MHz currents (mV) | ≥ 50 | 114 | 92 | 128 | 143 |
| least Vds − vdss at 4 and 32 µA (mV) | > 0 | 29 | 42 | 30 | 128 |
| vcm output resistance at the 3.5 MHz current (kΩ) | | 23.2 | 19.6 | 19.0 | 23.2 |

The gm_block bench finds its own tuning currents (gm of one n = 6 cell equal to 2π·f·10 pF), so they differ a little from those of the filter in the ac rows. Every figure holds at every crossing, so no crossing has to become a locked corner. The closest case is fast and hot at 3.0 V. There the least saturation margin at the tuning currents is 92 mV, at the bias tree's reference cascode (`xrefc`) at the 3.0 MHz current, the input pairs keep 100 mV and the drain cascodes 123 mV, and the gain at 4.0 MHz is the lowest of the four (−0.16 dB). The least margins at 4 and 32 µA are those of the vbpd sink (`xdsink`) at 32 µA in the cold corners and of `xrefc` at 4 µA in ff_hot_3v0.

## Saturation margin by device group

Least Vds − vdss over the tuning currents for 3.0, 3.5 and 4.0 MHz, in mV, with the centre at which it falls and the device (path below `xdut.xfilter`), then the margins at 4 and 32 µA (same run).

| Group | ss_cold | ff_hot_3v0 | ss_cold_bcs | ff_cold_wcs |
|---|---|---|---|---|
| bias tree | 114 (4.0, xbias.xdsink); 121 / 29 | 92 (3.0, xbias.xrefc); 42 / 125 | 128 (4.0, xbias.xref); 136 / 30 | 143 (4.0, xbias.xref); 153 / 155 |
| gm tail | 116 (3.5, xres1.xgm1.xtail); 122 / 133 | 157 (3.5, xterm1.xtail); 168 / 178 | 128 (4.0, xres1.xgm1.xtail); 137 / 140 | 146 (4.0, xres1.xgm1.xtail); 156 / 158 |
| gm tail cascode | 628 (4.0, xterm1.xtailc); 819 / 363 | 663 (4.0, xres1.xgm1.xtailc); 950 / 390 | 691 (4.0, xterm1.xtailc); 805 / 357 | 1177 (4.0, xres1.xgm1.xtailc); 1333 / 909 |
| input pair | 348 (4.0, xgin.xinp); 364 / 310 | 100 (4.0, xgin.xinp); 98 / 83 | 355 (4.0, xgin.xinp); 364 / 310 | 273 (4.0, xgin.xinp); 280 / 246 |
| drain cascode | 228 (3.0, xgin.xcasn); 224 / 241 | 123 (3.0, xgin.xcasp); 114 / 132 | 227 (3.0, xgin.xcasn); 226 / 243 | 180 (4.0, xgin.xcasn); 180 / 178 |
| load | 149 (4.0, xgin.xloadn); 225 / 92 | 196 (4.0, xterm1.xloadn); 312 / 135 | 203 (4.0, xgin.xloadn); 257 / 112 | 199 (4.0, xgin.xloadn); 270 / 128 |
| load cascode | 453 (4.0, xres2.xgm2.xlcasn); 485 / 374 | 235 (4.0, xres3.xgm2.xlcasn); 276 / 157 | 440 (4.0, xres2.xgm2.xlcasn); 452 / 352 | 613 (4.0, xres1.xgm1.xlcasn); 632 / 541 |
| dda tail | 116 (3.5, xres1.xcmfb2.xtaila); 122 / 133 | 157 (3.5, xres1.xcmfb2.xtaila); 168 / 178 | 128 (4.0, xres1.xcmfb2.xtaila); 137 / 140 | 146 (4.0, xres1.xcmfb2.xtaila); 156 / 158 |
| dda tail cascode | 644 (4.0, xres1.xcmfb2.xtailac); 831 / 386 | 684 (4.0, xres1.xcmfb2.xtailac); 962 / 424 | 705 (4.0, xres1.xcmfb2.xtailac); 817 / 379 | 1192 (4.0, xres1.xcmfb2.xtailac); 1344 / 931 |
| dda sense pair | 828 (4.0, xres1.xcmfb2.xrefp); 883 / 762 | 678 (4.0, xres1.xcmfb2.xrefp); 756 / 608 | 849 (4.0, xres1.xcmfb2.xrefp); 884 / 762 | 989 (4.0, xres1.xcmfb2.xrefp); 1036 / 919 |
| dda diode | 700 (3.0, xres3.xcmfb2.xdiode); 673 / 779 | 462 (3.0, xres3.xcmfb2.xdiode); 408 / 568 | 684 (3.0, xres2.xcmfb2.xdiode); 672 / 779 | 600 (3.0, xres2.xcmfb2.xdiode); 579 / 679 |
| follower source | 1105 (4.0, xout.xbiasp); 1196 / 997 | 1331 (4.0, xout.xbiasp); 1476 / 1219 | 1139 (4.0, xout.xbiasp); 1197 / 998 | 1652 (4.0, xout.xbiasp); 1729 / 1540 |
| follower | 1639 (3.0, xout.xfollown); 1615 / 1705 | 1276 (3.0, xout.xfollowp); 1227 / 1367 | 1625 (3.0, xout.xfollowp); 1614 / 1704 | 1702 (3.0, xout.xfollowp); 1682 / 1767 |

The headroom bench reads vds and vdss of the PSP device inside each kit transistor after a 30 µs power-up transient. PSP reports vds and ids after its own exchange of source and drain, so a device that conducts backwards would read as saturated. The bench does not check the orientation.
