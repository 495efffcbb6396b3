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

The target runs `signoff sim crossings/crossings.toml BENCH --corner C --schematic -j 1` for every bench and corner, `JOBS` at a time (two unless given), each into `build/signoff/crossings.BENCH.C`, carries on when one run fails and fails at the end. The headroom bench finds its devices by their schematic names, which is why the runs use `--schematic`.

## Results

The figures below come from one run of `make crossings JOBS=5` on 2026-12-23 at revision 8ef0976, the degenerated cell with the attenuated input and terminations, on the schematic (sg13_hv devices with junction areas and estimated wire loads). Limits are the specification's. The net phase error of one cell is the architecture's budget, not a limit of the specification, and the saturation margins are the design rule that the headroom bench checks.

| Figure | Limit | ss_cold | ff_hot_3v0 | ss_cold_bcs | ff_cold_wcs |
|---|---|---|---|---|---|
| centre at 4 µA (MHz) | ≤ 3.0 | 2.14 | 1.99 | 2.61 | 2.26 |
| centre at 32 µA (MHz) | ≥ 4.0 | 6.30 | 6.00 | 7.66 | 6.74 |
| tuning current for 3.0 / 4.0 MHz (µA) |  | 7.37 / 12.7 | 8.27 / 14.1 | 5.14 / 8.7 | 6.67 / 11.4 |
| gain at centre, 3.0 / 4.0 MHz (dB) | −3 to +1 | −0.55 / −0.58 | −0.74 / −0.86 | −0.53 / −0.52 | −0.51 / −0.52 |
| −3 dB bandwidth, 3.0 / 4.0 MHz (%) | 12 to 22 | 17.2 / 17.2 | 17.0 / 17.0 | 17.2 / 17.2 | 17.2 / 17.2 |
| rejection at 0.5× / 2×, 3.0 MHz (dB) | ≥ 35 | 67.9 / 44.5 | 67.6 / 44.3 | 67.9 / 44.6 | 67.9 / 44.5 |
| rejection at 0.5× / 2×, 4.0 MHz (dB) | ≥ 35 | 67.9 / 44.4 | 67.6 / 44.2 | 68.0 / 44.6 | 67.9 / 44.5 |
| input noise over the passband, 4.0 MHz (µVrms) | ≤ 300 | 170 | 249 | 184 | 167 |
| least CMFB phase margin, 4 and 32 µA (deg) | ≥ 45 | 65.8 | 61.7 | 62.4 | 64.3 |
| net phase error of one n = 6 cell, 3.0 / 4.0 MHz (mrad) | within ±3 | 1.13 / 1.00 | 0.25 / −1.06 | 1.15 / 1.04 | 1.38 / 1.32 |
| gm compression of one n = 6 cell at 140 mV, 3.0 MHz (%) |  | −1.14 | −0.52 | −1.14 | −1.37 |
| HD3 of one n = 6 cell, 100 mV at 3.0 MHz (dBc) |  | −54.2 | −61.1 | −54.2 | −52.5 |
| least Vds − vdss at the 3.0, 3.5 and 4.0 MHz currents (mV) | ≥ 50 | 99 | 86 | 128 | 143 |
| least Vds − vdss at 4 and 32 µA (mV) | > 0 | −12 | 42 | 11 | 35 |
| vcm output resistance at the 3.5 MHz current (kΩ) |  | 24.1 | 20.3 | 19.7 | 24.1 |

The gm_block bench finds its own tuning currents (gm of one n = 6 cell equal to 2π·f·10 pF), so they differ a little from those of the filter in the ac rows. Every row of the specification holds at every crossing, so no crossing has to become a locked corner. The design rule of the headroom bench does not hold at 32 µA in the slow and cold cases: the bottom NMOS load of the input cell (`xgin.xloadn`) sits 12 mV into triode at ss_cold, as at the locked corner, and keeps 11 mV at ss_cold_bcs, 35 mV at ff_cold_wcs and 48 mV at ff_hot_3v0 (`signoff/pending`, row `headroom_32u`). The closest case at the tuning currents is fast and hot at 3.0 V, where the least margin is 86 mV, at the bias tree's reference cascode (`xrefc`) at the 3.0 MHz current; there the noise is highest (249 µV) and the gain at 4.0 MHz lowest (−0.86 dB).

## Saturation margin by device group

Least Vds − vdss over the tuning currents for 3.0, 3.5 and 4.0 MHz, in mV, with the centre at which it falls and the device (path below `xdut.xfilter`), then the margins at 4 and 32 µA (same run). The degeneration devices work in triode by design, so their row reads how far below vdss they sit.

| Group | ss_cold | ff_hot_3v0 | ss_cold_bcs | ff_cold_wcs |
|---|---|---|---|---|
| bias tree | 115 (3.5, xbias.xref); 121 / 92 | 86 (3.0, xbias.xrefc); 42 / 125 | 128 (4.0, xbias.xref); 136 / 93 | 143 (4.0, xbias.xref); 153 / 155 |
| gm tail | 116 (3.5, xres1.xgm1.xtailp); 122 / 132 | 156 (3.5, xres1.xgm1.xtailp); 167 / 176 | 128 (4.0, xres1.xgm1.xtailp); 136 / 139 | 146 (4.0, xres1.xgm1.xtailp); 156 / 157 |
| gm tail cascode | 511 (4.0, xres1.xgm1.xtailcn); 715 / 204 | 557 (4.0, xres1.xgm1.xtailcp); 834 / 213 | 582 (4.0, xres1.xgm1.xtailcn); 701 / 200 | 1046 (4.0, xres1.xgm1.xtailcp); 1211 / 740 |
| input pair | 398 (4.0, xgin.xinp); 398 / 384 | 151 (3.0, xgin.xinp); 134 / 165 | 399 (3.0, xterm1.xinp); 397 / 384 | 313 (3.0, xgin.xinp); 309 / 309 |
| degeneration in triode | −255 (4.0, xres1.xgm1.xdegp); −168 / −383 | −331 (4.0, xres1.xgm1.xdegp); −219 / −469 | −220 (4.0, xres1.xgm1.xdegn); −167 / −380 | −237 (4.0, xres1.xgm1.xdegp); −163 / −365 |
| drain cascode | 224 (3.0, xgin.xcasp); 220 / 229 | 128 (3.0, xterm1.xcasp); 119 / 131 | 223 (3.0, xterm1.xcasp); 221 / 233 | 184 (3.0, xgin.xcasp); 183 / 180 |
| load | 99 (4.0, xgin.xloadn); 220 / −12 | 175 (4.0, xterm1.xloadn); 339 / 48 | 173 (4.0, xgin.xloadn); 256 / 11 | 164 (4.0, xgin.xloadn); 274 / 35 |
| load cascode | 449 (4.0, xres1.xgm1.xlcasp); 488 / 356 | 198 (4.0, xres3.xgm1.xlcasp); 246 / 93 | 435 (4.0, xres2.xgm2.xlcasp); 451 / 330 | 619 (4.0, xres1.xgm1.xlcasn); 644 / 531 |
| dda tail | 116 (3.5, xres1.xcmfb2.xtaila); 122 / 132 | 156 (3.5, xres1.xcmfb2.xtaila); 168 / 177 | 128 (4.0, xres1.xcmfb2.xtaila); 137 / 140 | 146 (4.0, xres1.xcmfb2.xtaila); 156 / 157 |
| dda tail cascode | 576 (4.0, xres1.xcmfb2.xtailbc); 757 / 307 | 643 (4.0, xres1.xcmfb2.xtailac); 887 / 343 | 638 (4.0, xres1.xcmfb2.xtailbc); 743 / 301 | 1110 (4.0, xres1.xcmfb2.xtailac); 1255 / 840 |
| dda sense pair | 800 (4.0, xres1.xcmfb2.xrefp); 891 / 681 | 617 (4.0, xres1.xcmfb2.xrefp); 742 / 474 | 835 (4.0, xres1.xcmfb2.xrefn); 891 / 682 | 985 (4.0, xres1.xcmfb2.xrefp); 1061 / 862 |
| dda diode | 732 (3.0, xres1.xcmfb1.xdiode); 702 / 835 | 508 (3.0, xres1.xcmfb1.xdiode); 453 / 650 | 714 (3.0, xres2.xcmfb2.xdiode); 702 / 834 | 631 (3.0, xres1.xcmfb1.xdiode); 607 / 730 |
| follower source | 1033 (4.0, xout.xbiasp); 1123 / 913 | 1270 (4.0, xout.xbiasp); 1401 / 1132 | 1068 (4.0, xout.xbiasp); 1124 / 917 | 1565 (4.0, xout.xbiasn); 1641 / 1446 |
| follower | 1712 (3.0, xout.xfollowp); 1688 / 1789 | 1345 (3.0, xout.xfollown); 1302 / 1454 | 1697 (3.0, xout.xfollown); 1688 / 1785 | 1789 (3.0, xout.xfollown); 1771 / 1861 |

The headroom bench reads vds and vdss of the PSP device inside each kit transistor after a 30 µs power-up transient. PSP reports vds and ids after its own exchange of source and drain, so a device that conducts backwards would read as saturated. The bench does not check the orientation.
