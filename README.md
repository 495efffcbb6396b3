# ashtune

ashtune is a tunable third-order bandpass filter for the receive channel of an automotive inductive position sensor. One tuning current of 4 to 32 µA moves its centre over the 3.0 to 4.0 MHz carrier range, so one chip serves every carrier variant. It is built from sg13_hv devices of IHP SG13G2 and runs from 3.0 to 3.6 V over −40 to 125 °C.

Three shunt gyrator resonators are coupled by two series cap_cmim capacitors. Each resonator is one `gyrator_core`, two transconductors end to end with an inductance of C/(gm1·gm2), and every transconductor is the same `gm_core` cell: a PMOS pair with drain cascodes, a cascoded tail and cascoded NMOS loads, sized by one parameter n that scales every device and the tail together. The gyrators use n = 6, the input cell n = 2 and the two end terminations n = 1, so gain and bandwidth are set by ratios that hold over tuning. Each node has one common-mode loop, a differential-difference pair (`cmfb_dda`) whose gates are the only load it puts on the node. A PMOS follower pair drives the 2 pF sampling load, and `bias_tree` spreads the tuning current to every tail. Its cascode gates carry a fixed extra current and the drain-cascode gate vbpd comes from a replica of the pair, so every device keeps at least 50 mV above its saturation voltage at the tuning currents that set 3.0 to 4.0 MHz (`make headroom`, schematic).

```
 inp/inn --> gin (n=2) --> A1 ==Cc== A2 ==Cc== A3 --> sf_buffer --> outp/outn (2 pF each)
                           |         |         |
                        gyrator 1 gyrator 2 gyrator 3     A and B nodes: 10 pF each side
                        term (n=1)          term (n=1)
 itune --> bias_tree --> vbp vbpc vbpd vbnc to every cell      vdd --> rppd divider --> vcm
```

## Pins

| Pin | Direction | Level |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| inp, inn | input | common mode at vcm, 100 mV peak differential nominal |
| outp, outn | output | PMOS followers, 2 pF sampling load each side |
| itune | input | 4 to 32 µA sunk into the pin |
| vcm | output | 0.32·vdd (0.96 to 1.15 V), a tap of an rppd divider with an output resistance of 21.3 kΩ at tt (19.0 to 23.9 kΩ over the corners); a driving stage must buffer it |

The vcm output resistance was measured by the `headroom` bench (`make headroom`, schematic, 1 kHz) at the tuning current that sets 3.5 MHz.

## Results

The extracted columns come from `signoff run signoff/ashtune.toml` in the `.ci/run` of revision 290c4c6 (2026-12-23), at the four corners of the limits file, with the drawn and extracted gyrator core (parallel fingers merged, see Layout) in all three resonator positions. Every transistor bench prints `core_extracted`, and the rows `extracted_ac` to `extracted_model` hold it at 1 at every corner. The input cell, the terminations, the followers and the bias tree are schematic (sg13_hv devices with junction areas), with estimated wire loads for the routing between the cores, the MIMs and the other cells. signoff labels these rows "met on the schematic" because their benches hold cells that are not drawn. The schematic column is `signoff sim signoff/ashtune.toml BENCH --corner tt --schematic --samples 0` of the ac, hd3, function and cmfb benches at revision f7cbaf5, whose netlists and figures the later revision keeps. The model column is the Verilog-A model filter at tt: its centres and noise from the `model` bench of the same CI run, the rest from `make twotone` (records `doc/records/passband_model_tt.txt` and `hd3_model_tt.txt`). The limits are the specification's. Gain, bandwidth and rejection are taken at the tuning current that sets the centre (the geometric mean of the −3 dB edges) to 3.0 or 4.0 MHz, which each bench finds itself.

| Figure | Limit | Schematic tt | Extracted tt | ss_hot | ss_cold | ff_cold | Model tt |
|---|---|---|---|---|---|---|---|
| centre at 4 µA (MHz) | ≤ 3.0 | 2.06 | 2.05 | 1.49 | 2.07 | 2.67 | 2.06 |
| centre at 32 µA (MHz) | ≥ 4.0 | 6.16 | 6.13 | 4.37 | 6.21 | 8.04 | 6.13 |
| gain at centre, 3.0 MHz (dB) | −3 to +1 | 0.32 | 0.37 | 0.05 | 0.35 | 0.49 | 0.29 |
| gain at centre, 4.0 MHz (dB) | −3 to +1 | 0.27 | 0.31 | −0.40 | 0.32 | 0.48 | 0.25 |
| −3 dB bandwidth, 3.0 MHz (%) | 12 to 22 | 17.7 | 17.6 | 17.5 | 17.6 | 17.6 | 17.7 |
| −3 dB bandwidth, 4.0 MHz (%) | 12 to 22 | 17.7 | 17.6 | 17.4 | 17.6 | 17.6 | 17.6 |
| rejection at 0.5× / 2×, 3.0 MHz (dB) | ≥ 35 | 68.6 / 45.1 | 68.7 / 45.2 | 68.4 / 44.9 | 68.7 / 45.2 | 68.8 / 45.4 | 68.5 / 45.0 |
| rejection at 0.5× / 2×, 4.0 MHz (dB) | ≥ 35 | 68.5 / 45.0 | 68.7 / 45.1 | 68.0 / 44.5 | 68.6 / 45.1 | 68.8 / 45.3 | 68.5 / 44.9 |
| HD3, 100 mV peak, 3.0 MHz (dBc) | ≤ −40 | −60.5 | −60.4 | −67.9 | −59.1 | −56.3 | −60.6 |
| HD3, 100 mV peak, 4.0 MHz (dBc) | ≤ −40 | −64.2 | −64.2 | −73.4 | −62.9 | −58.9 | −64.3 |
| input noise over the passband, 4.0 MHz (µVrms) | ≤ 300 | 148 | 147 | 181 | 123 | 130 | 146 |
| supply power, 4.0 MHz (mW) | ≤ 6 at tt | 3.27 | 3.30 | 5.48¹ | 2.91¹ | 2.44¹ | not modelled |
| supply power without signal, 32 µA (mW) | none | not run | 7.46 | 6.70 | 6.71 | 8.26 | not modelled |
| selectivity from power-up, 3.5 MHz carrier (dB) | ≥ 35 | 45.7 | 45.9 | 45.0 | 46.0 | 46.7 | not run |
| ring-down 10 µs after the burst (dB) | ≤ −40 | −73.6 | −73.5 | −75.4 | −73.9 | −74.5 | not run |
| start-up at 4 µA (µs) | ≤ 50 | 1.71 | 1.66 | 1.76 | 1.78 | 1.56 | not modelled |
| least CMFB phase margin, 4 and 32 µA (deg) | ≥ 45 | 84.2 | 83.8 | 84.6 | 84.6 | 82.9 | not modelled |
| HD3, 200 mV peak, 3.0 MHz (dBc, stretch) | ≤ −40 | −54.5 | −54.5 | −58.2 | −54.3 | −53.3 | −54.7 |
| HD3, 200 mV peak, 4.0 MHz (dBc, stretch) | ≤ −40 | −55.8 | −55.9 | −62.9 | −55.4 | −54.1 | −55.9 |

¹ Printed by the hd3 bench and held by the printed row `power_4m0_corners`, not judged, since the specification states power at tt and 3.3 V only. The supply current is 1.00, 1.83, 0.97 and 0.68 mA at 4.0 MHz and 2.26, 2.23, 2.24 and 2.29 mA at 32 µA at tt, ss_hot, ss_cold and ff_cold, and ff_cold is the 3.6 V corner.

Over 16 mismatch samples at tt the gain at centre stays between +0.27 and +0.41 dB at 3.0 MHz and between +0.24 and +0.35 dB at 4.0 MHz (same CI run, extracted core). Over 16 samples at ff_cold, run once outside CI, it stays between +0.35 and +0.54 dB and between +0.37 and +0.53 dB (`make mismatch`, record `doc/records/mismatch_ff_cold.txt`, extracted core).

### Linearity

The HD3 rows say little about the filter's linearity, because the third harmonic of a centre tone falls in the stopband. What limits ashtune is in-band: the gyrator cells compress together on the resonators' circulating current, and a common compression lowers every resonance, so the carrier's phase moves with its level while its gain hardly does. CI measures this at every corner against the project's own goals, which are `[[spec]]` rows of `signoff/ashtune.toml` outside the locked file. The goals still missed are stretch rows in `signoff/pending`, and those met at every corner (compression at 4.0 MHz and the carrier's phase under either blocker) are binding. The AM-PM and compression are the phase and gain of the hd3 bench's 100 mV carrier against the small-signal response at exactly its frequency. The blocker figures compare a 50 mV carrier at 3.5 MHz with and without a 300 mV tone, and the product is that of two 100 mV tones at 5.3 and 7.1 MHz on a 3.5 MHz tuning, referred to the input. The dynamic range is that of two tones at fc ± 1.25% whose larger in-band third-order product reaches −40 dBc, over the input noise of the −3 dB band, on the model inside the range its odd terms are fitted to. All transistor figures are from the extracted core and the same CI run.

| Figure | Goal | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| AM-PM of a 100 mV carrier, 3.0 MHz (deg) | within ±10 | −32.4 | −12.4 | −39.8 | −73.9 |
| AM-PM of a 100 mV carrier, 4.0 MHz (deg) | within ±10 | −19.1 | −6.8 | −22.7 | −42.5 |
| compression of the same carrier, 3.0 MHz (dB) | within ±0.1 | −0.066 | −0.026 | −0.091 | −0.463 |
| compression of the same carrier, 4.0 MHz (dB) | within ±0.1 | −0.028 | −0.032 | −0.033 | −0.097 |
| carrier gain under 300 mV at 1.8 MHz (dB) | within ±1 | −2.19 | −0.80 | −2.74 | −4.84 |
| carrier phase under 300 mV at 1.8 MHz (deg) | within ±10 | −5.7 | −3.3 | −5.9 | −4.6 |
| carrier gain under 300 mV at 6.9 MHz (dB) | within ±1 | −2.09 | −0.77 | −2.60 | −4.54 |
| carrier phase under 300 mV at 6.9 MHz (deg) | within ±10 | 0.3 | −0.5 | 1.0 | 5.0 |
| out-of-band product, input-referred (µV peak) | ≤ 300 | 1329 | 540 | 1583 | 2612 |
| gain at centre, 3.0 MHz (dB) | −2 to 0 | 0.37 | 0.05 | 0.35 | 0.49 |
| gain at centre, 4.0 MHz (dB) | −2 to 0 | 0.31 | −0.40 | 0.32 | 0.48 |
| two-tone dynamic range, 4.0 MHz (dB, model) | ≥ 42 | 38.2 | 40.9 | 39.1 | 36.2 |
| two-tone dynamic range, 3.0 MHz (dB, model) | ≥ 42 | 36.3 | 38.7 | 37.1 | 34.3 |
| 1 dB compression point, 4.0 MHz (mV peak, model) | none | 204 | beyond the fitted range | 187 | 142 |
| 1 dB compression point, 3.0 MHz (mV peak, model) | none | 159 | 253 | 145 | 113 |

The specification's stretch row `dynamic_range` (54 dB tuned to 4.0 MHz) reads 36.2 to 40.9 dB and stays in `signoff/pending` with that figure. At ss_hot tuned to 4.0 MHz the model compresses only 0.25 dB at 266 mV, where its middle node reaches the fitted 0.4 V, so no 1 dB point is printed there. With two in-band tones at 3.45 and 3.55 MHz the transistors give −46.7, −34.7 and −18.7 dBc of IM3 at 10, 20 and 50 mV per tone at tt, and the model agrees within 0.1 dB (`make twotone`, records `doc/records/im3_transistors_tt.txt` and `im3_model_tt.txt`). The level sweep of one blocker, with its 1 dB onset at 210 to 213 mV at tt and 150 to 151 mV at ff_cold, is recorded by `make blocking` (`doc/records/blocking_tt.txt` and `blocking_ff_cold.txt`).

### Model and core

The model's centre agrees with the transistors' (extracted core) within 0.47, 0.35, 0.44 and 0.52% at 4 µA and 0.06, 0.67, 0.09 and 0.18% at 32 µA at tt, ss_hot, ss_cold and ff_cold (rows `model_fc_4u` and `model_fc_32u`, limit 3%, same CI run). These figures come from linear model cards, before any odd term is fitted. Against the transistors tuned to the same centre, the model's gain is 0.09 dB lower to 0.01 dB higher, its bandwidth 0.07 to 0.09 points wider and its noise at 4.0 MHz 1.1 to 2.7 µV lower over the corners and both tunings (printed rows `model_gain_3m0` to `model_noise_4m0`). The odd terms to the seventh order come from a DC sweep of each held cell. The planted fault of the model, the middle node given the end nodes' MIMs, is caught by `model_fc_4u`.

The drawn core alone is judged by `signoff run signoff/gyrator_core.toml` in the same CI run: zero DRC errors, an LVS match of 38 devices and 15 ports, and the resonance of one core with the filter's node capacitance at 32 µA of 6.07, 4.33, 6.15 and 7.96 MHz at tt, ss_hot, ss_cold and ff_cold (limit at least 4.0 MHz, extracted core). The core covers 9621 µm² (the stretch row `core_area`). Both configurations end in SIGNOFF PASS.

The whole `.ci/run` took 19 min 13 s of wall time on 8 cores from a clean clone with an empty HOME. The hd3 bench at ss_cold, about 15 minutes, sets the length of the run.

The reference manual for an integrator is `doc/datasheet.md`: pins, operating conditions, tuning currents, the characteristics over the corners, the response, noise, linearity and blocking plots, and the model's parameters.

## Layout

Only `gyrator_core` is drawn. `layout/gyrator_core.py` places the kit's PCells and draws its own wires (picture below, `doc/gyrator_core.png`, made by `make picture`). The tails of both transconductors and both DDAs are interdigitated in one row on one vbp line, each input pair is drawn ABBA over its drain cascodes in its own well on the cell's source node with dummies tied to that node, and the p and n halves of each node run as mirror images between vss shields, within 0.5 fF of each other after extraction. Magic extracts every finger as a device (488 in the core), so `make extract` merges the parallel fingers back into 42 devices with `layout/merge_fingers.tcl`, keeping every extracted capacitor, and both configurations sign off on that netlist. The crossings of the specification's ranges were run once outside CI and are recorded in `doc/crossings.md`.

![drawn gyrator core](doc/gyrator_core.png)

## Use

The project needs ngspice, OpenVAF, tclsh with tcltest, KLayout with its Python module under `$PYTHON_EXE`, Magic and Netgen, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

```
make            # every bench once at the typical corner, and its table
make test       # the tcltest suite, then signoff run on each configuration (draws, extracts and compiles first)
make layout     # build/gds/gyrator_core.gds
make extract    # signoff's extraction of the core and its merged fingers in build/extracted/
make model      # the Verilog-A cells compiled by OpenVAF into build/model/
make picture    # doc/gyrator_core.png from the drawn core
make headroom   # saturation margin of every device group at the four corners, schematic
make crossings  # ac, cmfb, gm_block and headroom at the crossings, outside CI
make sweep      # the model over the tuning range at the four corners, with the transistors' ends
make twotone    # the model's two-tone spectra and HD3 against level, with the transistors' HD3 and two-tone IM3
make responses  # gain curves and noise density of the transistors at the four corners
make blocking   # gain and phase change of a 3.5 MHz carrier under one blocker, transistors at tt and ff_cold
make mismatch   # gain at centre over 16 mismatch samples at ff_cold, transistors
make datasheet  # doc/datasheet.md and its plots from the records and a sign-off run's values
```

The record targets run outside CI, two corners at a time (`JOBS=4` runs four), and write text tables with their command and date into `doc/records/`. `make datasheet` draws the plots with gnuplot, which it installs from Debian's `gnuplot-nox` when it is missing. `make gm_block` runs the design bench of one transconductor at the typical corner. Its figures, and those of `make headroom`, are in `doc/design_notes.md`.

## Layout of the project

| Folder | Contents |
|---|---|
| `netlist/` | one hand-written SPICE block a file: `gm_core`, `cmfb_dda`, `gyrator_core`, `bias_tree`, `sf_buffer`, `filter`, `ashtune` |
| `model/` | the Verilog-A transconductor `gm_cell.va` and follower `buffer.va`, and the model filter `filter.sp` |
| `layout/` | the drawing script of `gyrator_core`, its picture script, and the finger merge of its extraction |
| `benches/` | Tcl command benches `ac`, `hd3`, `blocker`, `function`, `core`, `model`, `gm_block`, `headroom`, the record benches `sweep`, `twotone`, `response`, `blocking`, the plain deck `cmfb` and its netlist check |
| `meas/` | the Tcl package that finds edges, centre, gain, rejection, tone levels, intermodulation, noise, phase margin and settling, takes the model's parameters from block runs, and runs ngspice |
| `tests/` | tcltest cases for `meas/`, the model's parameter extraction and level search (with stand-in cells run through ngspice), the finger merge, the netlist check, the headroom, blocker, blocking and response benches and the datasheet table, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the filter's configuration (kind models), the drawn core's configuration (kind analog), the locked limits and the pending list |
| `crossings/` | the configuration of the crossing runs, outside CI |
| `doc/` | the datasheet and its generator, the plan review table, the design notes, the crossing record, the records in `doc/records/` and the plots |
