Design review
=============

The plan of ashtune was reviewed before design work began. The reviewers had no part in the plan and were given only the specification and the plan. Concrete cases were worked by hand and with small network and EKV scripts, no circuit simulation was run, and a fault was reported only when it could be shown with a failing case. The plan was then fixed.

.. list-table:: Findings of the plan review
   :header-rows: 1
   :widths: 3 37 7 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Resonator Q against the gain limits. In the planned network, 0.25° of excess phase in every transconductor lifts the gain at centre by 1 dB, which is the upper limit, and 1° lifts it by 3.5 dB. The plan allowed 1° and expected 1.5 dB. A net loss of 1% of ω0·C on every node (gm/gds = 100) lowers the gain by 2 dB, and 1.5% takes it below −3 dB. The middle resonator has no damping of its own, so the filter oscillates at about 2.3° of lag rather than 5°.
     - serious
     - The net phase error φ − gds/gm of each cell is held within ±3 mrad at every corner and at both tuning points. The channel length of the pair is chosen from that balance. Loss in the end resonators is absorbed in gm_t. The nominal gain is placed near −1 dB.
     - ``gm_block`` (phase of Y21 and gds/gm at 3.0 and 4.0 MHz). ``gain_3m0``, ``gain_4m0`` and ``ringdown`` at every corner. ``gain_3m0_mismatch`` and ``gain_4m0_mismatch`` over 16 mismatch samples at tt.
   * - 2
     - More than one CMFB loop on a node. A1 was held by three DDAs (6, 2 and 1 units) and A3 by two. A Tian probe at the cmc of one cell then reads either a loop with no 0 dB crossing (the termination loop at A1 stays below −18 dB) or 53° of phase margin where the loop of the whole node has 34°. The break point was also inside the drawn core.
     - serious
     - One CMFB loop per node. The DDA of Gm1 holds node B, the DDA of Gm2 holds node A, and the input and termination cells take their NMOS load gates from that DDA. DDA outputs and load-gate inputs are separate ports of ``gyrator_core`` and are joined in the top-level wrapper, so the loop of the whole node is broken outside the core.
     - ``cmfb_pm`` at every corner, at 4 and 32 µA, with Tian's probe in the cm join of the top-level wrapper. The ``cmfb`` bench fails on a loop with no 0 dB crossing.
   * - 3
     - gm/Id over-estimated. With the hv PMOS slope of 92 mV/dec (n ≈ 1.55), gm/Id at an inversion coefficient of 10 is about 6.8 /V, not 9.3 /V. With the planned tail of 0.75 × itune, the centre at ss_hot and 32 µA falls to 3.76 MHz, below the 4.0 MHz limit.
     - serious
     - The tail of one unit is raised to about 1.0 to 1.05 × itune and set from a DC sweep of the unit on the PDK models. The power budget becomes about 2.9 mW.
     - ``centre_high`` at every corner (worst at ss_hot). ``power_4m0`` at tt.
   * - 4
     - HD3 at the cold corners tuned to 3.0 MHz. At ff_cold, 3.0 MHz needs only about 4.5 µA of tuning current. The pair then runs at an inversion coefficient near 2 and 2·Id/gm ≈ 0.12 V, one cell gives −27 dB at 100 mV, and the output reaches about −39 dBc against the −40 dBc limit. The plan had taken its per-cell figure from a square law.
     - serious
     - The pair is sized at ff_cold and ss_cold tuned to 3.0 MHz, for about −32 dB per cell there. Three trades are left open: C_B = 2·C_A, mild source degeneration, or gm_in ≈ 1.7·gm_t.
     - ``gm_block`` (HD3 at 100 mV). ``hd3_3m0`` at every corner.
   * - 5
     - Centre taken at the response maximum. The Butterworth passband is flat, so 0.1° of excess phase moves the maximum by 3% while the geometric mean of the −3 dB edges moves by less than 0.2%. The 3% model rows and the tuning search would then fail at random.
     - serious
     - The centre is always the geometric mean of the −3 dB edges. The model carries the excess phase as a transcapacitance taken from Im(Y21).
     - ``tests/meas.test`` (flat-topped Butterworth response whose maximum is not its centre). ``model_fc_4u`` and ``model_fc_32u`` at every corner.
   * - 6
     - Size parameter read as a finger count. In this PDK w is the total width of a device and ng only divides it into fingers. Setting ng = 6·ng_unit at the same w leaves gm_g equal to gm_t, which gives Qe = 1, a gain of −6 dB and a bandwidth of 3%.
     - minor
     - The size parameter n scales w, ng and the tail mirror ratio together.
     - ``gm_block`` (gm and tail at n = 6 are six times those at n = 1, within 2%). ``gain_*`` and ``fbw_*`` at every corner.
   * - 7
     - Common-mode window and vcm. The upper end of the window is about 1.3 V at ss_cold and 32 µA, not 2.8 V as planned. A vcm derived from a mirrored itune moves from 0.29 to 2.3 V over the tuning range.
     - minor
     - The window is 0.6 to 1.3 V. vcm is taken from an Rppd divider of vdd (0.91 to 1.09 V over 3.0 to 3.6 V) and does not follow itune.
     - ``startup`` at every corner. Every row at ss_cold.
   * - 8
     - Noise under-estimated by about 1.8 times. Only one side was counted, and the larger weight of the middle resonator was left out. The corrected estimate is 110 to 155 µVrms, still below the 300 µVrms limit, but the dynamic range against a 100 mV tone is then 53 to 56 dB.
     - minor
     - The noise formula is corrected. The circuit is unchanged because the corrected estimate meets the noise limit. The dynamic range stretch goal now rests on the 200 mV linearity.
     - ``noise_4m0`` at every corner. Stretch row ``dynamic_range``.
   * - 9
     - Ring-down event left open. If only the interferers stop, the carrier still passes and the row reads 0 dB.
     - minor
     - The interferers stop first, then the carrier burst stops, and the output is measured 10 µs later.
     - ``ringdown`` at every corner.
   * - 10
     - CI time without the planted faults. signoff runs the faults last, each on a share of the cores. A fault aimed at an HD3 row adds about 14 minutes and breaks the 30-minute aim.
     - minor
     - Faults are aimed at rows of the ``ac``, ``cmfb`` or ``model`` benches, which adds about 4 minutes.
     - Wall time of the whole CI run, faults included.

The review found no fault in the signs of the gyrator and termination loops, nor in the coupled-resonator values, which give a fractional bandwidth of 17.3% and 0 dB of gain with k = 0.12 and Qe = 6. Absorbing C_C in the grounded node capacitors holds, and the ideal network rejects about 69 dB at half the centre and 45 dB at twice the centre. With the planned inversion levels the gm ratio over the tuning range is 3.45 to 3.6, against the 2.8 that is needed. Headroom at ss_cold, node parasitics of 1.5 to 2.5% of the 10 pF node capacitance, a MIM area of 0.077 mm² and a gain spread of about 0.1 dB sigma from tail mismatch were also found sound. So were start-up from either supply rail with proportional CMFB and the CPU time estimated for each run.

Second review
-------------

A second reading of the plan and the specification, again without simulation, raised one more case. It held for the plan and was settled on the transistors.

.. list-table:: Findings of the second review
   :header-rows: 1
   :widths: 3 37 7 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Lag and loss cannot balance over corners and tuning. Without a drain cascode the pair's gds/gm is about 12 mrad at typical and follows the drain current, so it runs from about 7 to 25 mrad between ff_cold at 3.0 MHz and ss_hot at 4.0 MHz, while the lag from Cgd stays near 3 mrad. The gain at centre would then move by about 3.6 dB of the 4 dB window before mismatch.
     - serious
     - PMOS cascodes at the pair's drains (gate vbpd) take the loss out of the balance. vbpd first came from a tap of the vcm divider and now from a replica of the pair (finding 12). They are of minimum length so that the pole at the pair's drains adds little lag. On the schematic the ``gm_block`` bench reads a net error between −0.7 and +2.0 mrad over the four corners at both tuning points.
     - ``gm_block`` (net phase error at 3.0 and 4.0 MHz). ``gain_3m0`` and ``gain_4m0`` at every corner.

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms, with its operating point taken after a 30 µs power-up transient of the schematic at the tuning currents that set 3.0 and 4.0 MHz and at 4 and 32 µA.

.. list-table:: Findings of the review of the first cut
   :header-rows: 1
   :widths: 3 37 7 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Saturation margin at the operating points. The lower NMOS load device kept only 10 mV of Vds − vdss at ff_cold tuned to 3.0 MHz and 15 mV at tt tuned to 3.0 MHz, and fell 4 mV into triode at tt and 4 µA and 15 mV at ss_hot and 4 µA. The drain cascode kept 28 mV at ff_cold tuned to 3.0 MHz, and the lower tail device 43 mV at tt tuned to 3.0 MHz and 6 mV at ss_hot and 4 µA, the DDA tails alike. Density-ratio diodes give only a few n·UT of extra drain voltage in weak and moderate inversion, and a vbpd taken as a fixed share of vdd does not follow the pair's VGS. The rows held, but extraction or a worse mismatch draw could push a load into triode and move the gain at centre.
     - serious
     - Every change sits in ``bias_tree``. An rppd resistor adds a fixed current to each cascode-gate diode (vbpc and vbnc), which lifts the gate where the tuning current is low and fades at 32 µA. vbpd comes from a replica of the pair and its drain cascode, so it follows the pair's VGS, and vcm rose to 0.32·vdd. On the schematic every device keeps at least 107 mV at the tuning currents for 3.0, 3.5 and 4.0 MHz over the four corners, at least 92 mV at the crossings, and stays in saturation at 4 and 32 µA.
     - ``headroom`` design bench (``make headroom``), its table in the design notes. ``gain_3m0``, ``gain_4m0`` at every corner and over 16 mismatch samples.
   * - 13
     - The vcm pin is a tap of an rppd divider of about 100 kΩ in all. A driving stage that takes its common mode from the pin without a buffer loads the tap and moves the common mode of the whole filter.
     - minor
     - The output resistance of the pin is stated in the pin table of the README, with the rule that a driving stage must buffer it.
     - README pin table. The datasheet's pin table once it is written.

Review of the layout and model plan
-----------------------------------

The Layout and Model sections of the plan were read against the netlists and benches as built and against the sign-off command's manual, without simulation. The device count of finding 15 was then measured on the kit: Magic extracted a 12-finger pmosHV as 12 devices, and a filter ac step ran about 12 times slower with every finger of the core split out.

.. list-table:: Findings of the review of the layout and model plan
   :header-rows: 1
   :widths: 3 37 7 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The model counts each node capacitor twice. If go and C_out are taken from Y22 of a cell with its 10 pF node still attached, and the model filter adds the node capacitors again, every node carries about 20 pF and the model's centre is 29% low. Subtracting a typical MIM still leaves 4.2% low at ss_hot and 6.0% high at ff_cold, because the MIM follows the capacitor corner.
     - serious
     - The cell's parameters are taken from the cell alone, its outputs held by sources with nothing else on the node. C_in comes from Y11, and the DDA and follower gates are added once on the model node.
     - ``model_fc_4u`` and ``model_fc_32u`` at every corner, met within 0.7% on the extracted core. The tcltest cases of ``tests/model.test`` give a cell's known capacitances, gm, odd terms and noise back from synthetic runs.
   * - 15
     - CI time with the extracted core. Magic writes one device per finger, 488 in the core (472 fingers and 16 dummy fingers) against 38 in the schematic, so a filter bench would slow about 12 times and hd3 alone would take about an hour a corner.
     - serious
     - The core is signed off on the project's own extraction. ``layout/merge_fingers.tcl`` merges parallel fingers of Magic's netlist into one device with the summed width, the finger count as ng and the summed junction areas and perimeters, and keeps every capacitor. The merged netlist holds 42 devices (the schematic's 38 and four dummy groups).
     - ``lvs`` and ``pex`` of the analog configuration on the merged netlist. The tcltest cases in ``tests/merge.test``. CI's wall time in the README.
   * - 16
     - The core row without the coupling capacitor. An end resonator alone has no coupling capacitor on its A node, so the node carries 8.8 pF instead of 10 pF and the core resonates about 6.6% high, for example 4.51 MHz at ss_hot and 32 µA where the filter reads 4.23 MHz.
     - minor
     - The ``core`` bench puts a grounded copy of the coupling capacitor on each A node.
     - ``core_f0_32u`` at every corner.
   * - 17
     - A cubic fitted at one amplitude mispredicts large signals. The transistors' HD3 rises 3.1 dB from 100 to 200 mV at ff_cold and 5.9 dB at tt, where a cubic predicts 12 dB, so the model's 200 mV records and dynamic range would be up to 9 dB pessimistic. HD3 alone gives no sign for g3.
     - minor
     - g3 and g5 were first taken from the runs at 100 and 200 mV, with the sign from the phase of the harmonic. That route stopped on a harmonic in quadrature (finding 34), and the odd terms to the seventh order now come from a DC transfer sweep of each held cell, g3 over its inner quarter.
     - The model's HD3 at 100 and 200 mV beside the transistors' in ``doc/records/hd3_model_CORNER.txt`` and ``hd3_transistors_CORNER.txt`` (``make twotone``), within 0.2 dB at tt. The cases of the fit in ``tests/model.test``. ``dynamic_range`` by the two-tone definition of finding 21.
   * - 18
     - Dummies in a source-node well tied to vdd. The P+ of a dummy on vdd is forward biased against a well that sits near 2.0 V, and LVS drops shorted dummies, so it passes.
     - minor
     - Every dummy of the input pair and drain-cascode rows has gate, source and drain on its well's node.
     - ``layout/gyrator_core.py`` was read for it in full. LVS cannot see it.
   * - 19
     - Node MIMs above the kit's largest single MIM. The 81 µm and 75.7 µm squares (6561 and 5730 µm²) break rule MIM.g (5625 µm²), so the filter could not be drawn as netlisted.
     - minor
     - Each is split in ``filter`` into two squares of 57.26 µm and 53.51 µm, sized so that the node keeps the same capacitance with the added perimeter.
     - Every row of the filter, which held after the split.

Review of the built filter
--------------------------

The filter as built, with its drawn core and its model, was read by two reviewers, one taking the circuits and the layout and one the model, the measurement code and the documents. Neither ran a filter simulation. The level-dependent phase, the blocker desense at ff_cold, the out-of-band product and the phase spread over mismatch were then measured on the transistors with the extracted core, one corner or one sample set at a time. The fixes that need a new cell design (degenerated gyrator cells on a steeper tail law, and a linearised input and terminations) come with that redesign, and until then the project's goals on these figures are stretch rows that CI prints at every corner.

.. list-table:: Findings of the review of the built filter
   :header-rows: 1
   :widths: 3 37 7 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - No row holds the in-band linearity. The HD3 rows pass because the third harmonic of a centre tone lies in the stopband. Tuned to 3.0 MHz, the phase of a 100 mV carrier moves 32° at tt and 73° at ff_cold against a 10 mV carrier, while its gain moves only 0.06 and 0.46 dB. Two tones inside the band give −12 to −27 dBc of IM3 at 50 mV each.
     - serious
     - The hd3 bench prints the AM-PM and the compression of its 100 mV carrier against the small-signal response at exactly the tone's frequency, tuned to 3.0 and 4.0 MHz. The redesign degenerated every gm_core (two triode PMOS between the sources, gates on vcm) and put the input cell and the terminations behind capacitive attenuators. The phase moves −8.1° at tt and −15.9° at ff_cold tuned to 3.0 MHz, and −4.9° and −9.8° tuned to 4.0 MHz; the gain within 0.04 dB at every corner (``signoff sim`` of the hd3 bench at each corner, extracted core, README). AM-PM at 3.0 MHz and ff_cold stays missed after three recorded attempts.
     - ``ampm_4m0``, ``compression_3m0`` and ``compression_4m0`` binding at every corner; ``ampm_3m0`` in ``signoff/pending`` with its best figure and ``doc/attempts/ampm_3m0-1.md`` to ``-3.md``. The phase convention by the known-answer cases of ``meas::transfer``. The transistor two-tone record ``doc/records/im3_transistors_tt.txt``.
   * - 21
     - The dynamic range was defined by the output HD3, which a bandpass filter never reaches, so the stretch row was never measured and the documents claimed at least 64.0 dB. By in-band two-tone IM3 of −40 dBc the model records give 35 to 39 dB.
     - serious
     - The range is now the rms of one of two tones at fc ± 1.25% whose larger in-band third-order product reaches −40 dBc, over the input noise integrated over the −3 dB band, measured on the model tuned to 4.0 and 3.0 MHz inside the range its odd terms are fitted to. The single-tone 1 dB compression point is printed beside it. The claims of a lower bound are gone.
     - ``dynamic_range`` (pending while under 54 dB), ``dynamic_range_goal_4m0`` and ``dynamic_range_goal_3m0`` at every corner. The known-answer cases of the level search in ``tests/model.test``.
   * - 22
     - Blockers were judged at tt only. A 300 mV tone at 0.5× or 2× the centre costs a 50 mV carrier 2.2 dB at tt and 4.8 dB at ff_cold, and two 100 mV tones at 1.5× and 2× the centre put 1.3 mV on the carrier (tt). The input cell sees every blocker unfiltered.
     - serious
     - The ``blocker`` bench runs at every corner beside the hd3 bench. ``make blocking`` records the level sweep at tt and ff_cold. The input cell (n = 4) sits behind a 2:1 cap_cmim attenuator and the terminations (n = 2) behind 1.86:1. A 300 mV blocker now costs the carrier at most 0.31 dB and 4.7° (ff_cold), and the out-of-band product is 51 to 239 µV against 300 µV.
     - ``blocker_gain_low``, ``blocker_phase_low``, ``blocker_gain_high``, ``blocker_phase_high`` and ``blocker_product``, binding at every corner. ``doc/records/blocking_tt.txt`` and ``blocking_ff_cold.txt``.
   * - 23
     - The From column of the datasheet and the record headers were fixed text. A values file from a schematic run was labelled as the extracted core, and a test enforced the wrong label.
     - serious
     - Every transistor bench prints ``core_extracted``, 1 when the gyrator core of its netlist is the merged extraction. The datasheet generator takes each row's label from the figure of its bench and refuses a values file without it, and the record headers take the label from the netlist of the run.
     - ``extracted_ac``, ``extracted_hd3``, ``extracted_blocker``, ``extracted_function``, ``extracted_cmfb`` and ``extracted_model`` at every corner. The cases of ``tests/characteristics.test`` with an extracted and a schematic run and the cases of ``testbench::core_netlist`` in ``tests/bench.test``.
   * - 24
     - Figures in the datasheet came from runs that were never recorded: the transistors' in-band IM3 of −18.6 dBc, the follower's dynamic distortion, the transistors' HD3 at 0.6 and 0.8 V.
     - serious
     - ``make twotone`` records the transistors' two-tone IM3 at tt at 10, 20 and 50 mV per tone. Every figure of the datasheet cites a record or a sign-off run, and the others were removed.
     - ``doc/records/im3_transistors_tt.txt``. The datasheet read against its records.
   * - 25
     - The agreement rows test only gm. Reversing the sign of the transcapacitance or doubling every model capacitance keeps both rows met and every test passing, while the reversed sign moves the gain about 1.2 dB. The procedures that take the terms of the cell and of the follower had no test.
     - serious
     - The term extraction is tested on stand-in linear cells of ideal elements with a known gm, go, cout, cin and a transcapacitance of known sign, and on a follower of known gain, output resistance and input capacitance. The model bench prints the model's gain and bandwidth at 3.0 and 4.0 MHz and its noise at 4.0 MHz less the transistors'.
     - The stand-in cases of ``tests/model.test``. ``model_gain_3m0``, ``model_gain_4m0``, ``model_fbw_3m0``, ``model_fbw_4m0`` and ``model_noise_4m0``, printed at every corner.
   * - 26
     - The datasheet gave 3.30 mW at every corner and about 1 mA of supply current. The hd3 bench printed 5.48 mW (1.8 mA) at ss_hot tuned to 4.0 MHz, and at 32 µA and 3.6 V the draw is about 8 mW by count.
     - serious
     - The hd3 bench prints the supply current and power tuned to 4.0 MHz and at 32 µA at every corner, and the datasheet gives them. A row judged at fewer corners shows its value at those corners only, with the corner named.
     - ``power_4m0_corners``, ``supply_4m0``, ``power_32u`` and ``supply_32u`` at every corner (ff_cold is the 3.6 V corner). Case 1.7 of ``tests/characteristics.test``.
   * - 27
     - The gain sits on the Q-enhanced side, +0.31 to +0.49 dB at tt, ss_cold and ff_cold, where the plan asked for about −1 dB, and mismatch is run at tt only. ff_cold has 0.5 dB to the +1 dB limit, about 2 mrad more lag per cell.
     - serious
     - The gain was re-centred by the attenuation ratio: the terminations are attenuated 7.5% less than the input, which lowers the external Q. It is −0.72 to −1.49 dB over the corners and both tunings, and −0.99 to −0.71 dB over the 16 mismatch samples at tt. 16 mismatch samples at ff_cold are recorded.
     - ``gain_centre_3m0`` and ``gain_centre_4m0``, binding at every corner. ``gain_3m0_mismatch`` and ``gain_4m0_mismatch`` at tt. ``doc/records/mismatch_ff_cold.txt`` (``make mismatch``).
   * - 28
     - The model's records ran past its fitted range. g3 and g5 were fitted at 100 and 200 mV at the cell's input, while the level scan and the two-tone envelope reached 400 mV, where an odd polynomial is 13% to 10 times off.
     - minor
     - The odd terms up to the seventh order are fitted to a DC transfer sweep of each held cell over a stated range, and the records flag every row that drives a model cell beyond it.
     - The fitted-range columns of the model records of ``make twotone``.
   * - 29
     - At a fixed tuning current of 10.4 µA the phase at 3.5 MHz spreads with σ = 8.1° over 8 mismatch samples (tt), a centre spread of about 0.6%. Two channels of a sensor on one current would differ by about 11° (σ).
     - minor
     - None yet. A loop that locks the centre to the excitation clock is the remedy, and its replica must match its filter better than this.
     - Nothing yet. A mismatch record at a fixed current has not been run in the project.

Minor points of the same review were mended as follows. The size comments of ``gm_core`` (gm ratio), ``sf_buffer`` (follower bandwidth) and the design notes (tail units per transconductor) gave false figures and were corrected from the CI run and from scratch follower runs. The datasheet gave the tuning tolerance as 0.1% where the search stops at 0.2%, and was corrected. The tail row and the ABBA load rows of the first drawn core had no dummies at their ends; the core redrawn for the degenerated cell has a dummy on vdd at each end of the tail row and vss dummies at the ends of the load rows. One dummy finger of each pair well carries a junction of 84.9 µm² with all its terminals on the well's node, so it changes no simulation; it is kept as extracted (design notes).

Review of the linearity plan
----------------------------

One reviewer read the section of the plan on linearity at the nominal level as first written. A network model of the filter with each cell compressed by its own measured third-order term reproduced the measured AM-PM within 1° at tt and 9° at ff_cold, and operating points of one gm_core were run at the corners. The section was then rewritten with these fixes, which belong to the redesign except where a row says otherwise.

.. list-table:: Findings of the review of the linearity plan
   :header-rows: 1
   :widths: 3 37 7 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - More current per unit of gm, or less node capacitance, cannot reach 10° of AM-PM at ff_cold. The spread of β over the corners fixes the spread of Vov (2·Id/gm is 0.20 V at ff_cold tuned to 3.0 MHz and 0.60 V at ss_hot tuned to 4.0 MHz), and the tail stack at ss_hot has only about 0.5 V of slack at 26 µA, which leaves about 25 to 30° at ff_cold.
     - serious
     - Source degeneration, built with T near 0.75 by triode PMOS whose conductance follows the pair's gm, which cuts the cell's compression about fourfold at about twice the current. The triode degeneration keeps the cell's tuning ratio (2.90 to 2.98 over 4 to 32 µA), so the tails stay linear in itune and bounded at 1.067 times it, and no squared law was needed. The headroom bench was run again at the tuning currents and at 4 and 32 µA: at 32 µA the bottom NMOS load is 12 mV into triode at ss_cold, recorded in the design notes.
     - ``ampm_3m0`` (pending, three attempts) and ``ampm_4m0`` (binding) at every corner. The headroom table in ``doc/design_notes.md``.
   * - 31
     - Halving the node capacitance to gain linear range fails the noise row. The NMOS loads make about half of each cell's noise and their gm follows Id, so the noise power rises about three times and ss_hot passes 300 µV. A 45 dB two-tone range needs about 10 mW or degeneration.
     - serious
     - The loads are counted in the noise budget, the node capacitance falls by at most about 1.5 unless the loads shrink with the pair, and the dynamic-range goal is 42 dB.
     - ``noise_4m0`` at every corner (171 to 240 µV with the redesign). ``dynamic_range_goal_4m0`` and ``dynamic_range_goal_3m0``, in ``signoff/pending`` after three recorded attempts in ``doc/attempts/``: the loads carry twice the current, and narrower loads lost the tuning range.
   * - 32
     - Linearising the input cell alone breaks the compression goal. The gain at 100 mV is a cancellation (input −0.26 dB, terminations +0.27 dB, gyrators −0.59 dB at ff_cold), so attenuating only the input raises the 100 mV gain by 0.23 dB. Gyrator 1 alone leaves 270 to 370 µV of out-of-band product at ff_cold, and a 300 mV blocker moves the carrier's phase by 13° (tt) to 22° (ff_cold), which a goal on the gain alone cannot see.
     - serious
     - The terminations get the input's attenuation and size (n = 2 behind 1.86:1 against the input's n = 4 behind 2:1), and the blocker goals hold the carrier's phase as well as its gain. The goals on phase came with the blocker bench, the cells with the redesign. The compression of the 100 mV carrier is within 0.04 dB at every corner.
     - ``compression_3m0``, ``compression_4m0``, the blocker rows and ``blocker_product``, binding at every corner.
   * - 33
     - Folding the blocker goals into the hd3 bench would take it to about 28 minutes at ss_cold, and CI with its planted faults past 30 minutes.
     - serious
     - The four blocker transients of a corner are a bench of their own, run beside the hd3 bench. The level sweeps stay in ``make blocking``.
     - CI's wall time in the README. The blocker bench's CPU time at ss_cold in the design notes.
   * - 34
     - A degenerated or cancelling cell can put its third harmonic in quadrature or flip its sign, so the odd-term step stops the model bench and takes the met centre rows with it. A tail that follows the signal has memory that a polynomial cannot carry.
     - serious
     - The odd terms come from a DC transfer sweep of each held cell up to the seventh order, in a deck of their own, which returns a fit whatever the phase of the harmonic. The agreement figures are taken from linear cards before any odd term is fitted. Figures of a cell with memory stay on the transistors.
     - ``model_fc_4u`` and ``model_fc_32u`` at every corner. The fit's cases in ``tests/model.test``.

The minor points of this review were all taken into the plan:

- The small-signal reference is taken at the tone's own frequency, because the 0.2% tolerance of the tuning search is worth 2.6° of phase.
- The blockers sit off exact 0.5× and 2× the centre, at 1.8 and 6.9 MHz.
- The dynamic-range goal holds at both tuning ends.
- The tuning need per corner as built is about 2.4 times in gm.
- gm_in/gm_t moves in steps of 0.5, so the gain is re-centred by the attenuation ratio or an added loss.

Review of the tuning-loop plan
------------------------------

The section of the plan on the tuning loop was read against the whole plan and worked by hand and with an averaged model of the loop (odd clock harmonics to the fifteenth, the centre following the tuning current to the power 0.52). No circuit was simulated. The section was rewritten with these fixes before the loop was built, and the findings are numbered on from the last review.

.. list-table:: Findings of the review of the tuning-loop plan
   :header-rows: 1
   :widths: 3 37 7 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - With a fixed gain from the integrator voltage to the tuning current, the chopped detector current ripples the tuning current by 0.16% at tt and 0.57% at ff_cold tuned to 3.0 MHz, and a bandwidth low enough for the ripple settles in about 305 µs at ss_hot tuned to 4.0 MHz.
     - serious
     - The charge current is mirrored from the tail line, so it follows itune, and the tuning source is a linear transconductor (about 70 µS): the loop's gain and bandwidth then stay the same over tuning and corners. An rppd and cap_cmim pole at 500 kHz sits ahead of the tuning device, and 3 pF on the output mirror's gate takes the clock's kicks off the tuning current.
     - ``ripple_3m0`` and ``ripple_4m0``, ``lock_time`` at every corner.
   * - 36
     - Far from lock the B node swings about 1 mV, and a linear detector slews 17 times slower than near lock: about 407 µs from the floor at ss_hot with a 4.0 MHz clock.
     - serious
     - Five AC-coupled NMOS limiter stages (gain about 600) switch the commutator fully at 0.3 mV of B swing, so the detector's average far from lock does not fall with the swing, and the floor comes from a constant-gm reference, which is higher at ss_hot.
     - ``lock_time`` (power-up, lock_en high, itune open, 4.0 MHz clock) at every corner.
   * - 37
     - A full-size replica that stays biased with lock_en low takes the supply to about 6.8 mW and fails the specification's power row.
     - serious
     - The replica is n = 2 with its node capacitors scaled alike, its tails on a line that lock_en low pulls to vdd, and every loop block is off with lock_en low.
     - The specification's power row (hd3 bench, lock_en low), ``power_unlocked`` and ``power_locked`` at tt.
   * - 38
     - With a fixed drive the replica swings 72 mV at ff_cold tuned to 3.0 MHz, and its own compression moves the lock by 0.7 to 2.9%.
     - serious
     - The drive is a square current from the tail line, about a sixtieth of a tail unit, for about 20 mV at the A nodes in lock, and the replica's compression at that swing moves its resonance by (20/100)² of the filter's.
     - ``lock_error_3m0`` and ``lock_error_4m0`` at every corner.
   * - 39
     - Acquisition from power-up at every corner, frequency and sample would add 27 to 44 minutes to CI.
     - serious
     - Lock error and ripple come from 40 µs transients that start from the current where the replica's own ac response peaks, with the integrator held there through the supply ramp. Power-up runs only from the floor with a 4.0 MHz clock, and the clock step only from 3.5 MHz, each in a bench of its own.
     - CI's wall time in the README. The lock bench's time per corner in the design notes.

The minor points were taken into the plan. The B node peaks at the clock's edges and crosses zero between them at lock, so the commutator is aligned to the edges. No ceiling rule against the third harmonic was kept. The ceiling comes from the same constant-gm reference as the floor. It was 18.4 to 31.3 µA over the corners (1.35 times the 4.0 MHz current at ss_hot), and at ff_cold it tuned the replica to about 7.3 MHz, below three times a 3.0 MHz clock (scratch runs of the tuning source with int forced, schematic). Since the ceiling took a cascode it is 16.1 to 29.2 µA, at least 1.25 times the 4.0 MHz current of every corner, and lower at every corner than before, so the replica at ff_cold stays below the 7.3 MHz found then (an inference from the lower current; the replica was not run at the new ceiling). A start from the ceiling is run in the limits of the loop, outside this review. The phase margin at ff_cold tuned to 3.0 MHz is covered by the clock step, whose overshoot shows it.

Findings on the built loop
--------------------------

.. list-table:: Findings on the built loop
   :header-rows: 1
   :widths: 3 37 7 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 40
     - The lock benches read the filter with 20 MΩ from vdd to itune, 0.12 µA above the loop's current, hiding a −1.2% lock error at 3.0 MHz.
     - serious
     - The locked filter is read with itune open.
     - ``lock_error_3m0`` and ``lock_error_4m0``.
