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
