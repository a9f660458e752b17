Design review
=============

The plan of frictiongain was reviewed before design work by reviewers who had only the specification and the plan, and a second time later by reading alone. The table keeps each finding with its failing case, its severity, the fix and the test or run that covers it. Rows and benches named here run in CI through ``signoff run signoff/frictiongain.toml``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - R2 tapped at its midpoint for the common-mode sense pinches off at maximum gain: 0.13 V of overdrive against 100 mV across each half, 8% to 16% THD estimated.
     - serious
     - R2 is one symmetric stack between the outputs in a p-well at vcm. Each common-mode loop senses the outputs with two PMOS pairs against vcm. The second cell's R2 has its own line.
     - row thd_max_gain at every corner, rows r2a_floor and r2b_floor from the split bench
   * - DR2
     - Output offset fills the second cell's R2 window in mismatch: about 50 mV sigma at the output, 1.9 dB to 4.0 dB of linearity error.
     - serious
     - No servo yet. The gain bench prints the output offset of every sample. At tt the 20 samples give -375 mV to +130 mV and a worst linearity of 1.32 dB, inside the limit.
     - row linearity_mismatch (20 samples) and the offset_mv figure of the gain bench
   * - DR3
     - R1 lines centred on a weak-inversion Vgs leave R1 at -0.03 V to +0.03 V of true overdrive at minimum gain, 2.3% to 4.7% THD.
     - serious
     - Every line sits on a diode replica of its device at the device's own source potential. R1's replica source is the midpoint of R1 itself. R1p is split in two with its n-well at the midpoint.
     - row thd_min_gain at every corner, rows r1_floor and r1p_floor from the split bench
   * - DR4
     - Lines swinging by unequal fractions of their overdrive give 2.2 dB to 2.8 dB of deviation from the dB-linear fit.
     - serious
     - Line swings and centres were set together against simulated cell gains, and the gain bench fits by least squares over the 36 dB window centred on the mid-range gain.
     - rows linearity and linearity_mismatch
   * - DR5
     - With DR1 and DR3 fixed, the range closes at only 36.4 dB at ss_cold under the line cap.
     - serious
     - Separate R2 lines for the two cells, R2 in isolated p-wells, and partner devices 0.3 V beyond each line in every triode element, which are part of the baseline.
     - rows range and range_input_cm at every corner
   * - DR6
     - The splitter's NMOS drains cannot reach vg1p, and at ff_hot the vg2 drain has 0.06 V across it.
     - serious
     - The pair's drains fold into NMOS mirrors, and every line is driven by a mirrored copy into its own resistor, with a wide sink for vg1p that stays saturated at 0.1 V.
     - split bench: each line's level and headroom at both control ends, rows line_headroom, line_headroom_min_gain and r1_top
   * - DR7
     - No stated crossover for the common-mode loops.
     - moderate
     - Tian probe between cm_out and cm_ctl of each cell. The first cell's loop crosses near 1.9 MHz at tt with 74 deg, the second near 290 kHz with 81 deg.
     - rows cm_phase_margin_cell1 and cm_phase_margin_cell2
   * - DR8
     - A sense taken from the R2 midpoint floats at power-up.
     - moderate
     - The sense pairs read the outputs directly. The start-up bench ramps the supply, VREF, IBIAS and the inputs from zero with no operating point.
     - row startup at every corner

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Status
     - Fix
     - Covered by
   * - 1
     - The line limits leave about 37 dB of range at ss_cold. A sweep of the two cells with ideal lines at tt, made while sizing them, reached about 39 dB within the overdrive floors without partner devices, so the case held for the plan.
     - fixed
     - Partner devices with gate lines 0.3 V beyond the main line are in the baseline for R1, both R2 and their lines. R1p has no partner because its line cannot go low enough to turn one on. The chain gives 46.6 dB at tt, 46.8 dB at ss_cold and 41.2 dB at ff_hot.
     - rows range and range_input_cm
   * - 2
     - A steering pair loaded by PMOS diode mirrors has no headroom. A deck with that pair, 480 kohm of degeneration and P-unit diodes steered 1.7 nA at VCTRL = 1.5 V at ss_cold and 83 nA at tt, where about 280 nA is needed, so the case held for the plan.
     - fixed
     - The pair's drains fold through PMOS sources and cascodes into NMOS mirrors and sit near VDD - 0.2 V. R1 reaches 0.51 V of overdrive at maximum gain at ss_cold and 0.50 V at ss_hot.
     - row r1_top
   * - 3
     - R1's replica must follow the input common mode, which a splitter without the inputs cannot see, so the case held for the plan. The suggested replica pair gated by INP and INN was built first and rectified the differential input: its weak-inversion common source moves with the square of the signal, which gave 6.6% THD at minimum gain at tt.
     - fixed
     - R1 is split into two halves and the splitter reads their midpoint, which carries the pair's source potential without the signal. The input common-mode tolerance is stated as +/-50 mV.
     - rows range_input_cm, linearity_input_cm, thd_min_gain_input_cm and thd_max_gain_input_cm at 0.85 V and 0.95 V

Review of the first cut in transistors
--------------------------------------

The landed first cut was run with ``signoff sim`` on the schematic netlists, outside CI, and each failing case below was repaired in the design that followed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Offset at maximum gain in mismatch: 20 samples at tt gave -375 mV to +130 mV at the output (sigma 126 mV) and THD over 1% in 14 of them, 17.4% in the worst. The first cell's signal-carrying current sources were small and weakly inverted.
     - serious
     - Every current source of the first cell was rebuilt with four times the area or twice the length, and the pair current doubled (doc/failures.rst, output offset in mismatch). The second cell's folding sinks are twice as long. The output offset now spans -49 mV to +128 mV (sigma 40 mV) with the first cell extracted, so one sample of 20 still misses. THD at 400 mVpp misses in 6 of 20 samples. Both rows stand in signoff/pending. An offset servo below 10 Hz is the next step and changes the architecture, so it gets its own review before it is built.
     - rows offset_max_gain, thd_max_gain_mismatch and thd_level_mismatch (20 samples)
   * - 2
     - Input noise when hot: 70.8 uVrms at ss_hot and 52.8 uVrms at ff_hot, over 50 uVrms at three crossings too.
     - serious
     - The pair's gm doubled at 4 uW more power, R1 halved with it, and the first cell's sources grew in area. Noise is 20.5 uVrms at tt and 33.9 uVrms at ss_hot.
     - row noise at every corner, and the crossings run
   * - 3
     - THD at maximum gain when hot: 1.54% at ss_hot, 1.46% at ss_cold, 1.27% at ff_hot, and 0.97% at tt with no margin.
     - serious
     - Scratch runs with ideal resistors located the distortion in the two R2 elements and in the second cell's R2 partner, which still conducted in weak inversion at maximum gain. The partner's offset is now 0.4 V. THD is 0.50% at tt, 0.72% at ss_cold and 0.59% at ff_hot, but 2.07% at ss_hot, which stands in signoff/pending with five recorded attempts. The bench now holds the output at 400 mVpp, which the first cut did not reach at ss_cold.
     - rows thd_max_gain, thd_max_gain_input_cm and thd_level at every corner
   * - 4
     - Start-up judged against vcm: the steady common modes sat 17.3 mV and 18.8 mV from vcm at two crossings, at the edge of the 20 mV settling band.
     - moderate
     - Settling is taken against each common mode's own final value, and the steady error against vcm is a figure of its own with a row of its own (at most 25 mV).
     - rows startup and cm_error at every corner
   * - 5
     - The leaves were grids of devices joined by labels, drawn by a schematic writer, so a reader could not see the pair, the fold, the loads or the loop.
     - moderate
     - vga_cell_n is redrawn in xschem with wires for every signal path, mirror and loop, and the writer with its tests is removed. bias_gen, ctrl_split and vga_cell_p are still grids and are redrawn next.
     - the netlist of the drawing matches the layout in LVS (signoff/vga_cell_n.toml)
   * - 6
     - ``make typical`` stopped at the first bench with a missed row, which looked the same as a failed run.
     - moderate
     - The main job runs every bench and closes with one line naming the benches with missed rows and those whose run failed. It fails only for a failed run or a miss that is not in signoff/pending.
     - tests/test_typical.py
   * - 7
     - The corners were closed without a run at the crossings of the specified ranges. Run here with ``make crossings`` (doc/crossings.rst): noise, the loops' phase margins, settling and range meet at all nine crossings, but at sf, 1.62 V and -40 C the second cell's output runs away above 200 mVpp and the first cell's common mode sits 34.6 mV low, and THD misses at four crossings.
     - serious
     - Not fixed yet. The runaway comes from the second cell's common-mode sense pairs, which are linear over only about 70 mV (doc/failures.rst). Each miss stands in signoff/pending under a crossing key.
     - ``make crossings``, outside CI

Review of the gate lines in mismatch
------------------------------------

The landed design (first cell extracted) was run in mismatch with ``signoff sim`` and diagnostic decks, on the CI's fixed-seed draw of 20 samples unless a case says otherwise. Each failing case below was then worked on. Figures after the fix come from ``signoff run signoff/frictiongain.toml`` on the resized splitter, and from ``signoff sim signoff/frictiongain.toml gain thd --corner tt --samples 20 --seed 2`` and ``signoff sim signoff/frictiongain.toml gain --corner ss_hot --samples 20 --seed 2`` for the second draw.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The gate lines varied with a sigma of 29 mV (vg1n), 39 mV (vg2a), 33 mV (vg2b) and 9 mV (vg1p) at VCTRL = 1.5 V and tt, the same at 0.9 V and 1.2 V, and vg1n, vg2a and vg2b moved together in each sample. The first cell's R2 at its floor turned this into a maximum-gain sigma of 4.8 dB for the chain (24.2 dB to 44.5 dB).
     - serious
     - A device-by-device budget found the shared source in the single NMOS copy and PMOS diode that make vbpr, whose error every fold source and offset source copies and the fold doubles (doc/failures.rst, gate lines moved together in mismatch). The splitter's unit mirrors are now W=5 L=20 and W=10 L=20, the vbpr copy and diode four units each under a cascode, and the reference mirror W=16 L=10. The line sigma is now 8.9 mV to 10.5 mV over the three lines and both control ends (split bench, 20 samples at tt, outside CI), and the chain's maximum gain spans 29.9 dB to 37.1 dB (sigma 2.0 dB). The 5 mV target is not reached: the budget still gives 8 mV to 11 mV, spread over about twenty devices of 2 mV to 5 mV each.
     - rows range_mismatch and gain_max_mismatch, the split bench's line figures in mismatch
   * - 2
     - Range and maximum gain were judged only on nominal devices, so a sample at 24.2 dB of maximum gain and two at 36.8 dB and 39.3 dB of range passed CI.
     - serious
     - Rows range_mismatch (at least 40 dB) and gain_max_mismatch (at least 26 dB), 20 samples each. Met: 43.9 dB and 29.9 dB worst on the CI's draw, 45.4 dB and 31.0 dB on the second draw.
     - rows range_mismatch and gain_max_mismatch
   * - 3
     - The output offset at maximum gain had no margin: sigma 30 mV to 39 mV against the +/-100 mV row, 119 mV in a second draw.
     - serious
     - Not fixed. On the resized splitter's draw the offset spans -129 mV to +37 mV (sigma 36.5 mV), and the second draw gives -52 mV to +72 mV (sigma 34.2 mV). A budget of all 230 devices at VCTRL = 1.5 V puts 29 mV of the output sigma in the first cell's current sources and 18 mV in the second cell's, and none in the splitter or the bias generator. The gate lines set the gain that scales the offset but not the offset itself. With the second cell as it is, a sigma of 25 mV needs about three times the area in every current source of the drawn first cell, or an offset servo. The row stands in signoff/pending.
     - rows offset_max_gain and offset_max_gain_ss_hot
   * - 4
     - Mismatch was drawn at tt only, and ss_hot is where the range is least and THD worst.
     - moderate
     - Twins of range_mismatch, gain_max_mismatch, offset_max_gain, thd_max_gain_mismatch and thd_level_mismatch at ss_hot. Range (40.9 dB worst) and maximum gain (30.8 dB worst) are met there. The offset (-170 mV) and THD (20 of 20 samples over 1%) stand in signoff/pending. The second draw at ss_hot gives 42.2 dB and 31.6 dB worst and an offset up to +102 mV.
     - rows range_mismatch_ss_hot, gain_max_mismatch_ss_hot, offset_max_gain_ss_hot, thd_max_gain_mismatch_ss_hot and thd_level_mismatch_ss_hot
   * - 5
     - ``make plots`` stopped with ModuleNotFoundError on a clean machine, because nothing installed matplotlib.
     - moderate
     - Each make target now installs the Python packages it imports when they are missing (requirements-plots.txt for ``plots``, requirements-benches.txt for the targets whose benches run gainfit and the model).
     - ``make plots`` in a fresh virtual environment
   * - 6
     - The first cell's own bench held the gate lines at their tt levels at every corner, so its ss_cold figure was not the cell's.
     - minor
     - benches/cell1.sp now drives the cell from the real bias generator and splitter at VCTRL = 1.5 V. The bandwidth is 796 kHz at tt, 923 kHz at ss_cold and 816 kHz at ff_hot.
     - row bandwidth_cell1 (signoff/vga_cell_n.toml)
   * - 7
     - The fifth locked corner, sf_cold (sf, 1.62 V, -40 C), was not run.
     - moderate
     - It runs in CI now. thd_min_gain meets its limit there (0.95%). cm_error (34.6 mV), thd_level (107.75 mVpp, the second cell's output runs away), thd_min_gain_input_cm (1.04% at 0.95 V) and the floors r1_floor and r2b_floor miss there and stand in signoff/pending.
     - every row at sf_cold

Review of the resized splitter
------------------------------

The resized splitter was read against the specification and the plan and worked through in mismatch and at the worst corners, with the split and startup benches at all five corners and scratch decks for saturation margins and a device-by-device budget, on the resized splitter and on the design before it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - Line sigma by budget is 8.0 mV to 11.4 mV at tt (vg2a 11.4 mV at VCTRL = 0.9 V), resistors left out. The vbpr copy and diode still give 4.7 mV and 4.2 mV on vg2a, each fold mirror about 3 mV, each partner sink about 3 mV, the reference mirror 2 mV to 3 mV, and the bias generator's vbn copy and vbp diode (MNS, MPP) 2 mV to 3 mV. The target of 5 mV needs about five times the gate area in every one of them, or less sensitivity.
     - serious
     - Not fixed. Degenerating the unit mirrors and fewer copy stages between vbnr and the lines are the next step, and change the splitter's architecture.
     - the split bench's line figures in mismatch
   * - S2
     - The overdrive floors still miss, and the pending list gave stale figures: r2a_floor 0.069 V at ss_cold, r2b_floor 0.191 V at sf_cold, r1_floor 0.122 V at sf_cold.
     - serious
     - signoff/pending now gives each floor at its worst corner, sf_cold included. Raising the floors needs line headroom (S3) and belongs with THD at maximum gain.
     - rows r1_floor, r2a_floor and r2b_floor
   * - S3
     - The line sources leave saturation while both headroom rows pass: ML2A at ss_cold and VCTRL = 0.9 V has 146 mV of source-drain voltage against 162 mV of saturation voltage, and ML1N at ss_hot and 1.5 V is 20 mV into triode. This was so before the resize (ML2A 26 mV into triode at ss_cold).
     - moderate
     - Not fixed. The rows hold the supply less the highest line at 120 mV, which is less than the sources' saturation voltage of 162 mV to 197 mV. Wider line sources or a row on each source's own margin come with the floors.
     - rows line_headroom and line_headroom_min_gain (which do not show it)
   * - S4
     - MS2R[3:2], the vbpr copy that feeds the R1p replica, is 7 mV to 12 mV out of saturation at sf_cold at both control ends, as it was before the resize.
     - moderate
     - Not fixed. It lowers the R1p replica current when cold. r1p_floor is met at every corner (0.104 V at sf_cold).
     - row r1p_floor
   * - S5
     - The partner-offset sources drawn at W=9.6 match their sinks at VCTRL = 1.5 V, where they sit at 0.5 V to 0.8 V of source-drain voltage, but at 0.9 V they sit at 0.15 V to 0.32 V and carry 5.4% less than their sinks at tt and 10% less at ss_cold. The partner overdrives move by at most 11 mV against the design before the resize.
     - minor
     - Kept. No row moves by it, and it follows the control voltage, not the corner. A cascode at MRPC's gate line on the offset sources would match the drain voltage instead.
     - the split bench's partner figures at five corners
   * - S6
     - Start-up: the vbpr master now needs vbpc from the bias generator. With IBIAS held off for 300 us the splitter rests at zero current and settles within 1 mV of its operating point once IBIAS arrives. Settling is 67.4 us at ss_cold and 70.1 us at sf_cold, as before.
     - none
     - No fault found. MRP keeps 52 mV to 62 mV of saturation margin at ss_cold and sf_cold, MRK at least 205 mV, and the tails at least 213 mV at VCTRL = 0.9 V when cold.
     - row startup at every corner

Review of the second cell's output stage
----------------------------------------

The rebuilt output stage and common-mode loop of the second cell were read against the specification and the plan and worked through at the worst corners: headroom with 400 mVpp and 50 mV of offset on each side, loop stability with the poly at its low corner, start-up from forced wrong states, and THD at mid control. The runs were the thd, cmloop and startup benches at the named corners and scratch decks built from them (DC operating points at the signal peaks, THD with an input offset, start-ups from ``.ic`` states), all from schematics. Mismatch, noise, bandwidth and the gain and split benches were not part of this review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - THD at 400 mVpp and VCTRL = 1.2 V is 2.13% at sf_cold and 1.18% at ss_cold. thd_min_gain_input_cm misses at ss_cold with 0.95 V input common mode (1.03%).
     - serious
     - Not fixed. Both rows stand in signoff/pending. The first cell's output swings 190 mVpp at that control and carries 1.24% at sf_cold.
     - rows thd_mid_gain and thd_min_gain_input_cm
   * - P2
     - The second cell's share of P1 was put on its R2 partner. At sf_cold and 1.2 V the partner carries 0.4 nA against 224 nA in the main chain. A DC sweep puts 11.7% of gain loss at the peak in the first cell and 7.6% in the second, where one half of R1p falls from 0.151 V to 0.107 V of overdrive with 43 mV across it.
     - moderate
     - doc/failures.rst corrected. R1p at mid control (more overdrive or more devices in series) is the second cell's lever.
     - row thd_mid_gain
   * - P3
     - With 94 mV of differential output offset THD at maximum gain is 2.21% at ss_hot, 2.27% at ff_hot, 1.34% at ss_cold and 0.57% at sf_cold. Lowering the fold node 45 mV left ss_hot at 2.25%, so the cascode is not the cause. At the ss_hot peak the R2 device at the high output has 0.103 V of overdrive and an eighth of the conductance of the device at the other end.
     - serious
     - Not fixed. The output offset (sigma 37 mV at tt) must come down, or R2's floor at maximum gain go up, which costs range. The mismatch rows stay in signoff/pending.
     - rows thd_max_gain_mismatch and thd_max_gain_mismatch_ss_hot
   * - P4
     - With 100 mV of signal and 50 mV of offset on each side, the sense tail on the high output keeps 56 mV against 140 mV of saturation voltage at sf_cold (80 mV at ss_cold), and its current falls from 0.25 uA to 0.15 uA. The output common mode moves 14 mV at sf_cold. THD there is still 0.57%.
     - minor
     - Not fixed. A tail unit with a lower saturation voltage, or sense devices with a lower source-gate voltage, would restore it.
     - row thd_max_gain at sf_cold and the crossings
   * - P5
     - Fold cascode and sinks at the negative peak with 50 mV of offset: the cascode keeps 94 mV against 70 mV of saturation voltage at ss_hot and at least 104 mV elsewhere, the sinks 117 mV to 150 mV against 58 mV to 93 mV, the output sources 0.18 V to 0.25 V against 0.14 V to 0.18 V.
     - none
     - No fault found.
     - row thd_max_gain at every corner
   * - P6
     - Common-mode loop: 70.7 deg at tt, 67.3 deg at ff_hot, 72.1 deg at ss_cold, 70.5 deg at ss_hot and 71.1 deg at sf_cold, with crossovers of 121 kHz to 140 kHz. With the poly at its low corner 67.3 deg at ss_cold and 68.5 deg at sf_cold, and 16.2 dB of gain margin.
     - none
     - No fault found.
     - row cm_phase_margin_cell2 and the fault cell2_sense_degeneration
   * - P7
     - Start-up from outputs, cm_out and vcas forced to either rail at sf_cold and ss_cold returned to the same operating point within 6 us. The startup bench settles in 68.6 us and 65.8 us there.
     - none
     - No second stable point found.
     - row startup at every corner

Review of THD at 400 mVpp
-------------------------

These cases were found on the design before the second cell's output stage was rebuilt, with the first cell extracted, by the thd bench and scratch decks at the corners, the crossings and in mismatch.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - The second cell's fold node sat at 0.19 V at tt, 0.23 V at ss_hot and 0.15 V at ss_cold, so at ss_hot the fold cascode kept 79 mV at the output's negative peak and THD at maximum gain was 2.07%. No fixed vbnc served every corner.
     - serious
     - The cascodes take vcas from a local copy of the cascode standing on a poly resistor, so the fold sits at 0.13 V to 0.16 V at every corner (doc/failures.rst, fold cascode out of saturation when hot).
     - row thd_max_gain at every corner
   * - T2
     - The second cell's common-mode sense pairs were linear over about 70 mV, so the output common mode carried 11.4 mV at 2 kHz at ff, 1.62 V and -40 C and the output ran away at sf_cold.
     - serious
     - Every sink is on the loop with a matched loop diode, the sense pairs are 32/1 on split tails with 2.4 Mohm between them (doc/failures.rst, common-mode error at twice the signal frequency). The output reaches 400 mVpp at sf_cold. P4 above stays open for 50 mV of offset when cold.
     - rows thd_level and cm_phase_margin_cell2 at every corner
   * - T3
     - R2 at maximum gain sits in moderate inversion in both cells. The first cell's own third harmonic is 0.47% at tt, all of it from its R2.
     - serious
     - The second cell's R2 is 24 short devices in series (0.42% for the element alone at ss_hot against 1.04%), and its partner is 0.53 V below the main line and four times wider. The floors were not raised, because each costs range at ff_hot, and the first cell, which is drawn, was not changed. Budget at maximum gain: first cell 0.41% to 0.55%, second cell 0.1% to 0.4%, at every corner.
     - rows thd_max_gain, r2a_floor and r2b_floor
   * - T4
     - THD at 400 mVpp away from maximum gain was up to 2.07% at ss_hot and had no row.
     - serious
     - The thd bench also sizes the drive for 400 mVpp at VCTRL = 1.2 V (rows thd_mid_gain and thd_mid_level). It misses at ss_cold and sf_cold (P1).
     - rows thd_mid_gain and thd_mid_level at every corner
   * - T5
     - Bandwidth at maximum gain was 42.3 kHz at ss_hot, 6% over its limit.
     - moderate
     - R1p is wider and R2 shorter, so the second cell keeps its gain with a shorter R2. The bandwidth at ss_hot is 49 kHz.
     - row bandwidth at every corner

Review of offset and range on every die
---------------------------------------

The resized splitter was run with ``signoff sim`` in the CI's 20 samples at tt, ss_hot and ff_hot and on a second draw, with the first cell extracted, and a scratch deck printed each cell's output offset and gain in the same samples.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - O1
     - ff_hot is the corner where the range (41.6 dB) and the maximum gain (31.3 dB) are least on nominal devices, and it had no mismatch row. The CI's draw there gave 38.9 dB to 42.8 dB of range, 3 of 20 under 40 dB.
     - serious
     - The twins range_mismatch_ff_hot, gain_max_mismatch_ff_hot and offset_max_gain_ff_hot run in CI. The range is not yet raised: the CI's draw now gives 39.2 dB to 42.8 dB, 2 of 20 under 40 dB, and a second draw (seed 2) 40.3 dB to 43.0 dB. The first cell has 4.3 dB less range at ff_hot than at tt, 2.5 dB of it at maximum gain and 1.8 dB at minimum, because its R2 and R1 floors are highest there (scratch AC run of each cell). By the corners and crossings, temperature takes most of it (48.0 dB at ss_cold, 43.8 dB at ss_hot), fast devices about 1.6 dB and low poly about 0.7 dB, and the supply none (42.2 dB at ff and 105 C at both 1.62 V and 1.98 V) (doc/failures.rst, range at ff_hot). Later, every NMOS copy of vbnr in the splitter was put on 0.1 V of poly degeneration, which flattens the floors over temperature, and the first cell's common-mode loop was made stronger (doc/failures.rst, range at ff_hot). The range at ff_hot is now 42.5 dB on nominal devices, 40.8 dB to 43.8 dB on the CI's draw and 41.0 dB to 43.7 dB on the second draw. range_mismatch_ff_hot is met.
     - rows range_mismatch_ff_hot and gain_max_mismatch_ff_hot
   * - O2
     - offset_max_gain went back into signoff/pending after a new draw gave -129 mV in one sample. Its sigma of 30 mV to 39 mV against +/-100 mV was never a margin.
     - serious
     - An output offset servo around each cell (doc/failures.rst, output offset servos). The output offset at maximum gain is -1.7 mV to +7.2 mV at tt on the CI's draw (sigma 2.0 mV) and -3.4 mV to +4.5 mV on a second draw (seed 2, sigma 2.1 mV), and within +/-8.5 mV at ss_hot and ff_hot. offset_max_gain and offset_max_gain_ss_hot are met and out of signoff/pending.
     - rows offset_max_gain, offset_max_gain_ss_hot and offset_max_gain_ff_hot
   * - O3
     - Most of the offset is the first cell's: its own output offset had a sigma of 7.1 mV, and the second cell's gain of 4.8 took it to about 34 mV at the output.
     - serious
     - The servos were chosen over larger current sources in the first cell. By the budget in doc/failures.rst about thirty sources in the first cell give 4.7 mV to 5.4 mV each, so halving the output sigma by area alone would need about four times the gate area in all of them, in a cell that is drawn and whose noise and bandwidth rest on those sources. Each servo adds its own input offset of 1.7 mV sigma (standalone scratch deck, 20 samples), two 36 pF capacitors and 0.54 uW, and leaves the noise at 20.8 uVrms at tt. The servos sit outside the drawn cell, so its layout did not change.
     - rows offset_max_gain and its twins, servo_low_frequency, servo_corner and servo_settling
   * - O4
     - THD at maximum gain in mismatch was over 1% in 14 of 20 samples at tt (worst 6.45%) and 9 of 20 on another draw.
     - moderate
     - With the servos: 0.51% to 0.97% at tt on the CI's draw and 0.51% to 0.96% on the second draw (seed 2), none over 1%, and 0.73% to 1.06% at ss_hot, one over 1% (thd bench, 20 samples). With the changes of O5: 0.59% to 0.83% at tt and 0.58% to 0.83% on the second draw, and 0.80% to 1.05% at ss_hot, two over 1%, which stays in signoff/pending.
     - rows thd_max_gain_mismatch and thd_max_gain_mismatch_ss_hot
   * - O5
     - The gate lines still carry about 10 mV of sigma, which the first cell's R2 at its floor turns into 1.41 dB of maximum-gain sigma.
     - moderate
     - A budget with a 1 mV source in series with every gate showed that the first cell's common-mode loop, not the lines, gave most of it: its one fold-bias stack moved the output common mode, which is R2's source, by 23 mV per mV. The fold bias is now four stacks, the loop's controlled sinks carry three eighths of the branch, and every NMOS copy of vbnr in the splitter is degenerated (doc/failures.rst, maximum-gain spread from the first cell's common-mode loop). The chain's maximum-gain sigma at tt is 1.26 dB on the CI's draw and 1.43 dB on the second draw, against 2.05 dB and 2.01 dB before.
     - the gain bench's max_db figure in mismatch

Review of the first cell's common-mode loop and the degenerated splitter
-----------------------------------------------------------------------

The changed first cell (four fold-bias stacks, three eighths of the output branch in the controlled sinks) and the splitter with degenerated NMOS copies were read against the specification and the plan by a reviewer who had no part in them. The review ran on an earlier placement of the four fold-bias units in the layout, the same circuit. It ran the gain, thd, startup, cmloop, ac, noise and power benches at the five corners and some crossings, the gain bench in 20 samples at tt (two draws), ss_cold and ff_hot, the thd bench in 20 samples at ss_hot and ss_cold, 20-seed operating points of both cells' common modes at sf_cold, and scratch operating points for the headroom of every degenerated copy, all with the first cell extracted. DRC and LVS of the final layout, gain in mismatch at ss_hot, THD in mismatch at tt and the servo, function and model benches were left to the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - cm_error misses at sf_cold by 1.3 mV (26.3 mV), now in the second cell. The first cell's common mode rose 25 mV there, which takes the second cell's PMOS input tails to 126 mV of source-drain voltage against about 140 mV of saturation voltage. In 20-seed operating points at sf_cold the second cell's common-mode error is -27.6 mV with a sigma of 12.1 mV, 13 of 20 beyond 25 mV, against -15.5 mV and 4 of 20 with the first cell as it was.
     - moderate
     - Not fixed. A low-threshold input pair in the second cell gave +10.9 mV at sf_cold in a scratch copy, but the same copy lost the chain's gain at maximum control (doc/failures.rst, second cell's common mode at sf_cold). cm_error stands in signoff/pending with this reason. No row judges the common-mode error in mismatch.
     - row cm_error (pending)
   * - C2
     - range_mismatch_ff_hot, thd_max_gain_mismatch_ss_hot and thd_min_gain_input_cm passed on the draw that was reviewed but still stood in signoff/pending.
     - minor
     - range_mismatch_ff_hot and thd_min_gain_input_cm are out of signoff/pending: the range at ff_hot is at least 40.8 dB on the CI's draw and 41.0 dB on a second draw, and THD at minimum gain with 0.95 V input common mode at most 0.97% (sf_cold). thd_max_gain_mismatch_ss_hot passed with 0.99% at worst, but the final placement of the fold-bias units drew the first cell again and gave 0.80% to 1.05%, 2 of 20 over, so it stays in signoff/pending.
     - rows range_mismatch_ff_hot, thd_max_gain_mismatch_ss_hot, thd_min_gain_input_cm
   * - C3
     - In the third row of folding sources the two middle bias stacks put the A and B centroids 0.6 of a unit pitch apart, against 0.4 before.
     - minor
     - Not changed. It gives output offset only, which the servos take out (sigma 2.1 mV to 2.2 mV at tt on both draws).
     - rows offset_max_gain and its twins
   * - C4
     - THD at minimum gain in 5 samples at sf_cold reached 1.25%, and the deviation from the dB-linear fit in 20 samples at ss_cold reached 1.385 dB against 1.5 dB. Neither has a mismatch row at those corners.
     - minor
     - Recorded. The rows thd_min_gain and linearity_mismatch are judged where the specification places mismatch (tt, and the marked twins).
     - none

What held in the same runs: the first cell's common-mode loop keeps 58.7 deg to 65.0 deg at the corners (60.8 deg to 67.3 deg with the final placement, sign-off run) and 59.8 deg to 65.8 deg at the crossings that were run, with the crossover at 0.83 MHz to 1.0 MHz. The degenerated copies stay saturated, the least margin being MTA at ss_cold with VCTRL = 0.9 V (0.191 V across it against 0.093 V of saturation voltage) and MRK at sf_cold (0.188 V against 0.094 V), and the line headroom is at least 141 mV. The first cell's common mode in 20 seeds at sf_cold has a sigma of 5.3 mV against 14.9 mV before. Bandwidth, noise, power and start-up move by little (45.9 kHz at ss_hot, 34.2 uVrms at ss_hot, 56.7 uW at tt, 56.8 us to 64.2 us).

Review of the output offset servos
----------------------------------

The first cut of the servos (one sense pair of 8/2, mirrors dividing by about 300 through 7/1, 1/20 and 0.5/10 devices, 22 nA of range) was read against the specification and the plan and worked through at the worst corners with scratch operating points, 1 mV sensitivities, 20-seed operating points at tt and ss_cold, long transients with C1 scaled down, and the thd, cmloop, ac and noise benches. The servos were rebuilt against S1 to S5. Figures in the fix column are from the rebuilt servos.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1
     - The servo's own input offset had a sigma of 6.9 mV to 9.6 mV by budget, from the mirror stages in weak inversion. The first servo held the first cell's output at it and the second cell multiplied it by 4 to 5, so the second servo needed 21 nA sigma at tt against about 22 nA of range. Seed 16 railed it at tt with 44 mV at the output, and two seeds at ss_cold did the same. THD in mismatch still missed in 6 of 20 samples at tt, three of them with under 4 mV at the output and 8 mV to 10 mV at the first cell's output.
     - serious
     - Sense pair 16/4, loads 48/4, the whole division in the first step and every later mirror a stack of W=1 L=20 devices: 1.7 mV sigma. The range is +/-41 nA. A single servo from the output into the first cell was not taken, because it leaves the first cell's output at the second cell's input offset (doc/failures.rst, output offset servos).
     - rows offset_max_gain and its twins, thd_max_gain_mismatch and its ss_hot twin
   * - V2
     - Under 400 mVpp the limiting sense pair nulls the waveform's balance, not its mean: 2.8 mV moved to 5.1 mV nominal, and 10.9 mV to 18.7 mV with one sigma in the second servo. The thd bench starts from the operating point and cannot see it.
     - moderate
     - With the rebuilt servo a scratch run with C1 at one unit moved the output from 0.67 mV to 1.56 mV at tt. No bench row covers it. A large-signal figure in the servo bench would need a bench-only capacitor value and was not added.
     - scratch run recorded in doc/failures.rst (output offset under a full-scale signal)
   * - V3
     - Each servo was a leaky integrator with a DC loop gain of 5 to 14, leaving 2.8 mV at tt and 7.0 mV at ss_hot on nominal devices, from uneven paths, unequal drain voltages in matched pairs and the low currents at vc.
     - moderate
     - The long stacks raise the integrator's output resistance. With 1 mV of input offset at tt the output moves by 0.06 mV against about 48 mV without the servos (scratch operating points), and the nominal output with 1 mV of input offset settles at 0.65 mV at tt and 2.4 mV at ss_hot. The two paths still differ by the turn-round mirror.
     - row servo_settling and the servo bench's final_mv figure
   * - V4
     - The sense tail had 0.195 V across its three devices at ss_cold, and MJTA left saturation at ss_cold and sf_cold with vc at the top of its range.
     - moderate
     - The sense pair, the correcting pair and MJR have their n-wells on their sources. MJTA keeps 172 mV of margin at ss_cold on nominal devices. The sense tail still sits at the edge of saturation at ss_cold, which moves only the servo's speed.
     - row servo_settling at ss_cold and sf_cold
   * - V5
     - 1 pA into vc moved the output 4.2 mV at ss_hot, and the kit's pfet_01v8 card models no gate leakage.
     - moderate
     - The mirrors are narrow (W=1), so their drains leak little, and the servo bench settles within 2.5 mV of zero at every corner with 1 mV of input offset. Gate leakage stays outside every run, as the kit has no model for it.
     - servo bench at five corners
   * - V6
     - After a 10 mV input step held for 0.5 s, the output recovered slowly through the two cascaded high-pass loops: 51 mV after 1 s at ss_hot, and a 14.7 mV undershoot at tt. The AC response showed no peaking.
     - minor
     - Kept, and stated in the datasheet. The gain at 10 Hz is within 0.07 dB of the gain at 1 kHz at every corner with the rebuilt servos.
     - row servo_low_frequency
   * - V7
     - The two capacitors take 36,000 um2 of MIM, about 1.6 times the drawn first cell, and are not drawn.
     - minor
     - Kept. The capacitors set the corner under 1 Hz at ff_hot with the correcting range the cells need. The servos are not laid out yet.
     - none
   * - V8
     - The datasheet's netlist list, block diagram and results, signoff/pending and this review did not carry the servos.
     - minor
     - Updated with the rebuilt servos.
     - none

Review of the second cell's tail replica
----------------------------------------

The second cell with its tails on the replica line vbt, before the first cell's R2 was split, was read against the specification and the plan by a reviewer who had no part in it, and worked through at the worst corners with scratch decks built from the sign-off's decks: operating points and the saturation margin of every new device, a loop probe of the vbt loop, start-ups from forced wrong states (``.ic``) at sf_cold, ss_cold and ff_hot, and 20-seed operating points of both cells' common modes at tt, ss_cold and sf_cold on the new design and on the design before it. THD in mismatch was run with the thd bench in the CI's 20 samples at ss_hot with this change alone. Noise, bandwidth, the servos and the layout were left to the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - B1
     - One replica unit MTR sets all four tail units, 4.6 mV of the second cell's common mode per mV of its threshold. In 20 seeds the second cell's common-mode error had a sigma of 12.4 mV at tt (-27.5 mV to +27.7 mV), 13.9 mV at ss_cold (-29.1 mV to +28.6 mV) and 13.4 mV at sf_cold (-17.6 mV to +29.6 mV), against 9.6 mV at tt (-22.1 mV to +13.3 mV), -39.8 mV to -1.9 mV at ss_cold and -47.8 mV to -14.2 mV at sf_cold with the tails on vbp. The largest terms of a 1 mV budget are the loop diode MCD and MTR.
     - moderate
     - Not fixed. MTR as two units would halve the variance of its term for about 0.9 uW (about 59.4 uW at tt), and a 2 by 2 series-parallel MTR moved the common mode by +8.9 mV to +18.8 mV. The spread stands in signoff/pending (doc/failures.rst, second cell's common mode in mismatch).
     - pending row cm_error_mismatch; no mismatch row of cm_error exists
   * - B2
     - MRP's gate sits at vcm, not at the second cell's real input common mode, so the second cell's common-mode error at sf_cold (+9.7 mV) follows the first cell's (-9.0 mV) one for one, and +12.1 mV with 0.95 V of input common mode.
     - minor
     - Kept: within 25 mV at every corner. Taking the gate from the first cell's output common mode would load it and add a path to its loop.
     - row cm_error
   * - B3
     - THD at minimum gain at sf_cold rose from 0.931% to 0.948%, and 0.983% with 0.95 V of input common mode.
     - minor
     - Kept: met (0.946% and 0.982% in the sign-off run with the first cell's R2 split as well). R1's floor at sf_cold, 0.130 V against 0.15, is in signoff/pending.
     - rows thd_min_gain, thd_min_gain_input_cm
   * - B4
     - The schematic's note gave the mirror devices as 10/8, and signoff/pending and doc/failures.rst still named the 26.3 mV error.
     - minor
     - The note reads 10/20. signoff/pending and doc/failures.rst carry the replica.
     - none

What held in the same runs: the vbt loop keeps 82 deg to 85 deg of phase margin, every ``.ic`` start-up converges to the right state at sf_cold, ss_cold and ff_hot, and every new device stays saturated at the corners that were run. THD at maximum gain in the CI's 20 samples at ss_hot was 2 of 20 over 1% (1.058% worst, sample 9) with this change alone. With the first cell's R2 split as well it is 0.58% to 0.86% there and 0.42% to 0.64% at tt (sign-off run, first cell extracted).

Review of the first cell's split R2
-----------------------------------

The first cell with each half of R2 split into four 0.84/3 devices in series, together with the second cell's tail replica, was read against the specification and the plan by a reviewer who had no part in it and worked through at the worst corners with scratch copies of the sign-off's decks (first cell extracted). The reviewer ran the headroom of every device of the first cell's output branch over the cycle at VCTRL = 1.5 V with 400 mVpp out and +/-50 mV at the first cell's output at ss_hot, ff_hot, ss_cold and sf_cold, the common-mode loops at VCTRL = 0.9 V, 1.2 V and 1.5 V, seven forced start-up states each at sf_cold and ss_cold, each cell's own harmonics (phasors at the first cell's output and at the chain output) at the five corners with the split element and with the L=12 element before it, the element alone in a DC sweep, the thd bench in the first 4 of the CI's samples at sf_cold, Magic's DRC of the drawn cell, and the extracted chains of R2. KLayout's DRC, the noise, power, function, servo, model and split benches, the crossings and the remaining samples at sf_cold were left to the project's runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - THD at maximum gain in mismatch at sf_cold: 1.23%, 0.33%, 0.66% and 1.12% in the first four of the CI's samples (0.57% on nominal devices). The chain rests there on cancellation: the second cell's own third harmonic is 0.77% and expansive, the first cell's 0.21% and compressive, and in samples 1 and 4 the second cell's own term is 1.32% and 1.22%. No row runs mismatch at sf_cold.
     - serious
     - Scratch runs found the mechanism (doc/failures.rst, THD in mismatch at sf_cold): the second cell's 2 kHz common-mode ripple, from sense tails at the edge of saturation, which grows as its output common mode leaves vcm, and that common mode spreads in mismatch. After four attempts the sense tails got a replica line of their own (review of the sense-tail replica, below): 0.15% to 0.60% in the same 20 samples. In the CI's 20 samples at sf_cold THD at maximum gain is 0.27% to 1.30%, 6 over 1% (thd bench, outside CI). Four scratch attempts are recorded there, none kept.
     - pending row thd_max_gain_mismatch_sf_cold
   * - L2
     - The split lowers the element's third harmonic through the kit model's short-channel terms, mostly when hot (0.32% against 0.55% at ss_hot for the element alone, 0.48% against 0.51% at ss_cold). By long-channel theory a series chain equals one device of the whole length.
     - moderate
     - Kept, and written into doc/failures.rst and the datasheet: without this gain THD at maximum gain at ss_hot would be about 0.88% on nominal devices.
     - rows thd_max_gain and its mismatch twins, through the kit's models only
   * - L3
     - The cmloop bench ran at VCTRL = 1.2 V only. At 1.5 V the first cell's loop keeps 54.2 deg at ss_cold (59.7 deg at 1.2 V), the same within about 1 deg with the element before the split.
     - minor
     - The cmloop bench now runs each loop at 0.9 V, 1.2 V and 1.5 V and reports the worst margin: 54.2 deg to 62.4 deg for the first cell and 65.3 deg to 72.3 deg for the second over the five corners.
     - rows cm_phase_margin_cell1, cm_phase_margin_cell2
   * - L4
     - r2a_floor fell by about 9 mV with the copy at L=3, only through the kit's threshold at short length, while THD improved. With +/-50 mV of offset the drain-end device of the chain stays at least 30.5 mV below its saturation voltage (ss_cold).
     - minor
     - Kept in signoff/pending with the figure from a copy of the drawn device.
     - row r2a_floor (pending)
   * - L5
     - The model bench still took the first cell's output sinks as 6/16 and 1/8, the sizes before the stronger common-mode loop (5/16 and 1.5/8 as drawn).
     - minor
     - The model bench's units are 5/16 and 1.5/8.
     - row model_agreement
   * - L6
     - At sf_cold a forced differential state (o1p at 1.6 V, o1n at 0 V) drives both servo integrators to their ends. The outputs stay saturated for about 1 s and are still settling at 3 s (first cell's output at -0.28 mV, chain output at +8.8 mV). It is not a latch.
     - minor
     - The datasheet states it. The servo bench covers power-up only.
     - none
   * - L7
     - Stale text in the work tree while it was being edited: a placeholder in the README, the datasheet's 0.89% at ss_hot and its pending THD row, and no record of a sign-off of vga_cell_n after the change.
     - minor
     - Updated. ``signoff run signoff/vga_cell_n.toml`` on the split cell ends in SIGNOFF PASS.
     - none

What held in the same runs: with 400 mVpp out and +/-50 mV at the first cell's output, the folding sources keep at least 86 mV above their saturation voltage (sf_cold), the PMOS cascodes 588 mV, the output sinks 171 mV and the input pair 645 mV, and the drain-end device of R2's main chain stays at least 30.5 mV below its saturation voltage (ss_cold), 65.5 mV at ss_hot. The partner's drain-end device passes its saturation voltage by up to 12 mV when cold, where it carries at most 0.1% of the element's current. All seven forced states at sf_cold and ss_cold reach the first cell's common mode within 20 mV in 20 us or less. At tt, ss_hot and ff_hot both cells' third harmonics are compressive and add. The extracted R2 is two chains of four devices to r2m on vg2a and two to r2mx on vg2ax, every bulk on vcm, and Magic's DRC of the cell gives 0 errors.

Review of the sense-tail replica
--------------------------------

The second cell with its sense tails at 8/8 on the local line vbs, set by the replica MST, MSR2, MNSC2 and MNS2, and its input tails and MTR at 16/8, was read against the specification and the plan by a reviewer who had no part in it and worked through at the worst corners with scratch decks built from the sign-off's decks (first cell extracted): the cmloop bench at the five corners and three controls, a loop probe of the vbs loop at the five corners, eight forced start-up states each at sf_cold, ss_cold and ff_hot, saturation margins over the cycle with 400 mVpp and +/-50 mV of output offset at sf_cold, ss_cold, ss_hot and ff_hot, each cell's own harmonics at the five corners, 20-seed operating points of the second cell's common mode at tt, ss_cold and sf_cold on this design and the one before it with a 1 mV budget at tt, and the power and noise benches at tt. The startup, ac, gain, thd, function, split, servo and model benches and the 20-sample THD runs were left to the project's runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - W1
     - The second cell's common-mode spread grew: sigma 11.3 mV at tt, 14.4 mV at ss_cold and 13.3 mV at sf_cold against 8.5 mV, 11.5 mV and 12.7 mV, with one sample at -25.2 mV at ss_cold. One small replica pair, MST, now sets all four sense tails (3.8 mV each in the budget), and MNS2 adds 2.7 mV.
     - moderate
     - Not fixed in this design. Sense tails and MST at 16/16 gave 8.4 mV, 10.7 mV and 10.0 mV in a scratch copy, 20.6 mV at worst, and is the next step (doc/failures.rst, second cell's common mode in mismatch).
     - pending row cm_error_mismatch
   * - W2
     - At sf_cold the sense tail on the high output keeps 2 mV to 5 mV of margin at the output's peak on nominal devices and leaves saturation with a high common mode or with 50 mV of output offset. In a sample with the common mode 25.6 mV high the second cell's own third harmonic is +0.35% against -0.32% of the first cell's, so THD (0.40%) rests partly on cancellation again.
     - moderate
     - Kept open. THD in the CI's 20 samples at sf_cold is 0.15% to 0.60%. Headroom by design needs the sense pairs' sources lower at sf_cold without losing them when hot.
     - pending row thd_max_gain_mismatch_sf_cold
   * - W3
     - Supply power is 59.40 uW at tt against 60 uW.
     - minor
     - Kept. One MST unit at half the current would save about 0.45 uW, but MNS2 would then mirror MNR at half its width.
     - row power
   * - W4
     - The vbs note in the schematic said the sense tails stay saturated at sf_cold, and gave the saturation voltages too round. The vbt note still described MPR as copies of the sense tails. The documents still carried the figures before the change.
     - minor
     - The notes and the documents are updated.
     - none

What held in the same runs: the second cell's loop keeps 65.1 deg (ff_hot, VCTRL = 1.5 V) to 72.1 deg with the crossover at 113 kHz to 142 kHz, and the first cell's 54.5 deg to 62.4 deg. The vbs loop keeps 80.6 deg to 82.8 deg with 18.5 dB to 20.5 dB of gain margin. Every forced start-up state reaches the right vbs and vbt and a common-mode error within 3.7 mV, within 13 us. With +50 mV of output offset MST, MSR2, MNSC2, MNS2 and the input tails stay saturated over the cycle, the least margin being 13 mV (input tails at sf_cold, VCTRL = 1.2 V, and MNS2 at ff_hot). On nominal devices both cells' third harmonics are compressive at every corner and both controls. Noise at tt is 20.5 uVrms.

Supply power over the control range
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - Power was judged at VCTRL = 1.2 V alone. At 1.5 V the chain drew 60.03 uW at tt, because MW1P's copy has no falling twin.
     - minor
     - MW1P carries half the steered current: 59.34 uW at most.
     - row power, at three controls

Application limits in the datasheet
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A1
     - The inputs read as DC-coupled and 2 pF as the largest load. The servos null only millivolts of DC, and a lighter load cuts the loops' phase margin.
     - minor
     - The ports section states both limits.
     - none, documents only
