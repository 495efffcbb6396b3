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
     - g3 and g5 are taken from the runs at 100 and 200 mV, with the sign from the phase of the harmonic, and the model's HD3 at 200 mV is recorded beside the transistors'.
     - The model's HD3 at 100 and 200 mV beside the transistors' in ``doc/records/hd3_model_CORNER.txt`` and ``hd3_transistors_CORNER.txt`` (``make twotone``), and the known-answer cases of the signed harmonic and the odd terms in ``tests/model.test``. ``dynamic_range`` is not reached, because the filter limits before its HD3 reaches −40 dBc (see the design notes), and stays pending.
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
