frictiongain datasheet
======================

frictiongain amplifies a differential vibration signal with a gain set by one control voltage, VCTRL. The gain in dB rises linearly with VCTRL, from about -13 dB at 0.9 V to about +34 dB at 1.5 V at tt, and the whole chain draws 50 uW. It is DC-coupled and runs from 1.62 V to 1.98 V at -40 C to 105 C. It is built in SKY130 from nfet_01v8 and pfet_01v8 devices and the kit's res_high_po resistors.

Two folded-cascode gain cells are cascaded. In each cell a triode MOS device R1 degenerates the input pair and a triode MOS device R2 loads the outputs, and the two are driven by opposite control lines. A control splitter turns VCTRL into the gate lines, and a bias generator runs every block from a 1 uA bench current.

.. code-block:: text

              VREF    VCTRL                          IBIAS   VREF
                |       |                              |      |
            +---v-------v---+   r1cm             +----v------v----+
            |   ctrl_split  |<-----------+       |    bias_gen    |--> vbn vbnc vbp vbpc vcm
            +---------------+            |       +----------------+
          vg1n vg1nx vg2a vg2ax  vg2b vg2bx vg1p
               |     |     |       |    |    |
    INP/INN  +-v-----v-----v-+     |    |    |
    -------->|  vga_cell_n   |     +----v----v----+      OUTP/OUTN
             |  NMOS input   |----->  vga_cell_p  |------------------> 2 pF each side
             +---------------+ o1p  |  PMOS input |
              own CMFB         o1n  +-------------+
                                      own CMFB

Where the figures come from
---------------------------

Unless a figure says otherwise, it comes from ``signoff run signoff/frictiongain.toml`` (the CI run of this release, which ``make signoff`` repeats). In that run the first cell, vga_cell_n, is simulated from its extracted layout (capacitance only), and bias_gen, ctrl_split and vga_cell_p from their schematics with estimated wire loads. Those figures are marked *extracted* below. Figures marked *model* come from the gain-law model, which the same run evaluates in its model bench. The layout figures come from ``signoff run signoff/vga_cell_n.toml``. Longer records through the model are in doc/model_records.rst (``make model-records``), and the crossings of the specified ranges are in doc/crossings.rst (``make crossings``).

Ports
-----

============ ========= =============================================== ==================================================
Port         Direction Level                                           Limits and notes
============ ========= =============================================== ==================================================
VDD, VSS     supply    1.62 V to 1.98 V, 0 V                           50.0 uW at 1.8 V, tt (at most 60 uW)
INP, INN     input     common mode 0.9 V, +/-50 mV                     up to 200 mVpp differential at minimum gain,
                                                                       DC-coupled; the benches drive them through 1 kohm
OUTP, OUTN   output    common mode 0.40 V (vcm), within 25 mV          400 mVpp differential at maximum gain;
                                                                       2 pF on each side
VCTRL        input     0.9 V to 1.5 V                                  gain rises with VCTRL, mid-range at VREF
VREF         input     1.2 V                                           about 0.8 uA by design (1.5 Mohm divider)
IBIAS        input     1 uA sunk from the pin                          sits about 1.13 V below VDD (four P diodes)
============ ========= =============================================== ==================================================

The input common-mode tolerance of +/-50 mV is held by this datasheet: the gain and THD benches are also run at 0.85 V and 0.95 V (rows ``*_input_cm``).

Using it in a schematic
-----------------------

xschem/frictiongain.sym is the symbol of the top level. Place it in your own sheet and include spice/frictiongain.spice with the four leaf netlists that ``make netlists`` writes to build/netlist (bias_gen, ctrl_split, vga_cell_n and vga_cell_p). The symbol netlists as ``x1 VDD VSS INP INN OUTP OUTN VCTRL VREF IBIAS frictiongain``, in the order of the ``.subckt``, which tests/test_symbol.py checks. For the first cell as drawn, simulate the extracted netlist of build/layout/vga_cell_n.gds in place of its schematic.

Gain law
--------

Each cell's differential gain is

.. math::

   A = \frac{2 R_2'}{(1 + \eta) R_1 + 2/g_m} \cdot s

where R1 is the whole triode resistance between the pair's sources, R2' is half the R2 element between the outputs in parallel with the cell's own output resistance, gm is one side's pair transconductance and eta is (gmb + gds)/gm of that pair. s is the share of the pair's signal current that the cascode carries on to the output rather than losing in the folding devices. With the first cell's pair bulk at VSS, eta is about 0.22. The second cell's pair has its n-wells on its sources, so its eta is near zero and its law is the plain 2R2/(R1 + 2/gm). The tails stand across R1 in the half circuit, which matters only where the second cell's PMOS tails leave saturation when cold.

Each triode device conducts

.. math::

   g = \frac{\beta V_{ov}}{1 + \theta V_{ov}}, \qquad
   V_{ov} = 2 n U_T \ln\left(1 + e^{x}\right) \frac{e^{x}}{1 + e^{x}}, \qquad
   x = \frac{V_{GS} - V_T}{2 n U_T}

at zero drain-source voltage, which is Vgs - Vt in strong inversion and falls as exp((Vgs - Vt)/(n UT)) in weak inversion. An element's conductance is its main device plus its partner, each at its own gate line. When VCTRL rises, vg1n rises and vg1p falls, which lowers both R1, while vg2a and vg2b fall, which raises both R2, so the gain in dB follows the pseudo-exponential law of the cited wideband cell.

Each NMOS element has a partner device of the same size. Its gate line sits about 0.26 V below the main line for both elements of the first cell and about 0.34 V below it for the second cell's R2 (split bench at tt, 0.255 V to 0.342 V over the control range). The partner conducts only near the low-resistance end of its element's range, so it stretches the conductance ratio that the overdrive limits allow. The second cell's partner is held further below because closer in it still conducted in weak inversion at maximum gain, where its exponential conductance distorted the 400 mVpp output. The PMOS R1p has no partner.

.. image:: img/gain_law.png

The deviation from a least-squares line, over the 36 dB window centred on the mid-range gain, stays within 1.03 dB at every corner (extracted) and within 1.02 dB in the model.

.. image:: img/linearity.png

The model
---------

scripts/gainlaw.py holds the equations above, and scripts/model_bench.py is the command bench ``model`` that feeds them. At each corner the bench simulates the blocks through the run's own header and netlists, and never uses the chain's gain curve:

- the gate lines and the source potential of every triode element against VCTRL, from the whole chain while VCTRL ramps at 50 V/s (a quasi-static ramp, which at this rate lags by well under 1 mV);
- a copy of each triode device at its element's own source and bulk, swept in gate voltage at 1 mV across it, to which the law above is fitted over the gate range that its lines cover (largest fit error 0.4% of the element's conductance);
- a copy of one unit of every main source (pair, tails, folding devices, sinks, loads, cascodes) at its own terminal voltages at maximum gain, for gm, gmb and gds by 1 mV steps each way, and for its drain-current noise by .noise from 10 Hz to 20 kHz.

The same bench then simulates the chain's own 1 kHz gain at the same 61 control points and its .noise at maximum gain, and prints the largest difference between the two gain curves as error_db (row model_agreement, at most 1 dB).

The input-referred noise of the model sums, for each cell, R1's thermal noise times (1 + eta), the pair's drain noise over gm, each tail's current times (1 + eta) R1/2, each output current times ((1 + eta) R1 + 2/gm)/2, and R2's own current. The second cell's terms are divided by the first cell's gain, and the bench's two 1 kohm source resistances are a term of their own. The cascodes' and the common-mode loops' noise are left out.

============================================ ======= ======= ======== ======= =======
Figure                                       Source  tt      ss_cold  ss_hot  ff_hot
============================================ ======= ======= ======== ======= =======
Largest gain difference, row model_agreement model   0.073   0.115    0.036   0.021
Gain at maximum control (dB)                 model   34.41   36.00    34.05   31.81
                                             extr.   34.33   35.89    34.06   31.79
Gain range (dB)                              model   47.74   47.19    43.43   42.56
                                             extr.   47.65   47.05    43.40   42.52
Deviation from the dB-linear fit (dB)        model   0.554   1.016    0.850   0.850
                                             extr.   0.551   1.025    0.845   0.845
Input noise, 10 Hz to 20 kHz (uVrms)         model   20.59   16.79    34.03   27.30
                                             extr.   20.50   16.75    33.90   27.16
============================================ ======= ======= ======== ======= =======

At tt the model's noise budget at maximum gain is, in uVrms: first cell tails 12.0, first cell outputs (folding sources and sinks) 11.8, first cell R1 7.2, first cell pair 6.6, first cell R2 2.2, second cell 6.4 in all, source resistance 0.8.

At a 1 mV control step the model's deviation from the dB-linear fit stays within 1.29 dB at every corner and crossing, and within 1.49 dB in each of 200 mismatch samples at tt. doc/model_records.rst lists both.

Results
-------

Every row below is from transistors with the first cell extracted (*extracted*), except model_agreement, which compares the model with those transistors.

================================================== ================ ======= ======== ======= =======
Row                                                Limit            tt      ss_cold  ss_hot  ff_hot
================================================== ================ ======= ======== ======= =======
Gain at maximum control (dB)                       at least 26      34.3    35.9     34.1    31.8
Gain range (dB)                                    at least 40      47.6    47.1     43.4    42.5
Deviation from the dB-linear fit (dB)              at most 1.5      0.55    1.03     0.84    0.84
-3 dB bandwidth at maximum gain (kHz)              at least 40      64.4    74.0     42.3    56.2
THD, 400 mVpp out, maximum gain (%)                at most 1        0.50    0.72     2.07    0.59
THD, 200 mVpp in, minimum gain (%)                 at most 1        0.44    0.75     0.36    0.29
Input noise, 10 Hz to 20 kHz (uVrms)               at most 50       20.5    16.7     33.9    27.2
Phase margin, first cell's loop (deg)              at least 50      84.9    78.6     85.8    84.7
Phase margin, second cell's loop (deg)             at least 50      81.6    82.9     81.9    82.4
Start-up settling (us)                             at most 1000     70.3    67.5     74.3    73.3
Output common-mode error, either cell (mV)         at most 25       7.2     14.7     4.5     14.7
Transient gain span (dB)                           at least 40      47.4    47.0     43.0    42.3
Model against transistors (dB)                     at most 1        0.07    0.12     0.04    0.02
Supply power (uW)                                  at most 60       50.0
================================================== ================ ======= ======== ======= =======

THD at maximum gain misses its limit at ss_hot and stands in signoff/pending with its cause and its five recorded attempts (doc/failures.rst). The THD bench holds the output at 400 mVpp within 0.1% at every corner and sample.

In 20 fixed-seed mismatch samples at tt (extracted), the worst deviation from the fit is 1.13 dB, the output offset at maximum gain spans -37 mV to +90 mV (sigma 30 mV), and THD at maximum gain spans 0.38% to 2.22%, with 11 samples over 1%, which stands in signoff/pending. Redrawing bias_gen, ctrl_split and vga_cell_p renamed their devices, so the fixed seeds now give each device a different draw. The corner figures did not move by more than 0.1%, but the samples are a new set: with the earlier set the offset spanned -49 mV to +128 mV (sigma 39 mV), so one sample of 20 fell outside the project's +/-100 mV row, and 6 samples were over 1% in THD. An output sigma of 30 mV to 39 mV leaves the +/-100 mV row marginal.

The project also holds the overdrive floors of the plan as rows of its own, measured by the splitter bench from the simulated gds of a copy of each triode device (extracted):

================================================ =========== ======= ======== ======= =======
Device and end                                   Floor       tt      ss_cold  ss_hot  ff_hot
================================================ =========== ======= ======== ======= =======
R1 at minimum gain (V)                           0.15        0.155   0.128    0.164   0.178
R1p at minimum gain (V)                          0.10        0.138   0.114    0.146   0.154
First cell's R2 at maximum gain (V)              0.10        0.084   0.073    0.094   0.102
Second cell's R2 at maximum gain (V)             0.25        0.227   0.219    0.214   0.230
R1 at maximum gain (V), row r1_top               at least    0.578   0.520    0.509   0.586
                                                 0.45
Supply less the highest NMOS line (mV)           120         297     165      174     471
================================================ =========== ======= ======== ======= =======

Curves
------

The frequency response at both ends of the control range, at tt and at ss_hot, where the bandwidth is lowest (ac bench, extracted):

.. image:: img/response.png

The input-referred noise density at maximum gain (noise bench, extracted):

.. image:: img/noise.png

THD at maximum gain against the differential output level, at tt and ss_hot. This sweep is not part of the sign-off run. ``make plots`` runs it as ``signoff sim crossings/frictiongain.crossings.toml thd_levels --corner tt,ss_hot`` (benches/thd_levels.sp, extracted) and draws every plot on this page from it and from the last sign-off run:

.. image:: img/thd_levels.png

At 400 mVpp the sweep gives 0.50% at tt and 2.07% at ss_hot, as the THD bench does. Above 400 mVpp the tt curve is not monotonic (1.76% at 700 mVpp, 0.44% at 800 mVpp). Nine levels do not resolve it, so read the curve at its points only.

Blocks
------

bias_gen
    Takes IBIAS into four diode-connected P units and gives the unit gate lines vbn and vbp (0.5 uA in an nfet W=2 L=8 or a pfet W=4 L=8) and the wide-swing cascode lines vbnc and vbpc. vcm (0.40 V) is VREF divided by three in res_high_po. It is sized for 3.0 uA from VDD, including IBIAS.

ctrl_split
    An NMOS pair degenerated by 480 kohm of poly steers (VCTRL - VREF)/Rs between its halves. The drains fold through PMOS sources and cascodes into NMOS mirrors, which keeps them near VDD - 0.2 V over the whole control range. Mirrored copies of the steered current flow through a poly resistor per line into a diode-connected replica of the line's device. The replicas sit at the device's own source potential: the midpoint of R1 for vg1n, a copy of vcm for vg2a and vg2b, and a replica of the second pair's source for vg1p. Every current in the lines is referred to a poly resistor, so each line's offset from its replica is a resistor ratio. The voltage across that resistor is vcm less the difference of two PMOS source-gate voltages at densities about 25 to 1, a step that grows with temperature. The line offsets therefore shrink when hot and grow when cold, which offsets the replicas' own overdrive, itself proportional to temperature.

vga_cell_n
    NMOS pair (two W=64 L=4 per side, 2.2 uA a side) on split tails, R1 (W=1 L=10 halves with partners) between the sources, folding PMOS sources 40 um long, PMOS cascodes and output sinks from vbn. Each current source is sized for mismatch and flicker noise: tails of four series pairs W=8 L=16 a side, folding sources of five series pairs W=8 L=20 a side fed from a copy of a tail unit, so that the output branch stays one tail unit (0.54 uA) over the corners. The common-mode loop senses both outputs against vcm with two PMOS pairs and trims a fifth of the output sink current through a small series-pair sink.

vga_cell_p
    PMOS pair (W=40 L=1) on split 1 uA tails, R1p between the sources, NMOS folding sinks (W=3.6 L=16, long for offset) with half-strength cascodes that hold the fold near 0.19 V for output swing, PMOS cascoded output sources. Its common-mode loop trims one third of each folding sink.

Layout of the first cell
------------------------

layout/vga_cell_n.tcl places the kit's devices through Magic's generators and wires them, and ``make layout`` writes build/layout/vga_cell_n.gds. The cell is 193.1 um by 118.6 um. The input pair is a common-centroid quad with dummies, R1 and R2 are interdigitated with their partners and dummies, the tails and folding sources of the two sides are interleaved, and R2 sits in an isolated p-well on deep n-well tied to vcm. Every port is labelled on metal4. ``signoff run signoff/vga_cell_n.toml`` passes DRC in both decks and LVS, and the extracted cell, loaded by the second cell, has a bandwidth at maximum gain of 807 kHz at tt, 640 kHz at ss_cold and 1110 kHz at ff_hot (at least 160 kHz). Its bench holds the gate lines at their tt levels at every corner.

.. image:: img/vga_cell_n_layout.png

Testbenches
-----------

All chain benches are plain ngspice decks in benches/ that include spice/frictiongain.spice, drive the inputs through 1 kohm from a differential source, load each output with 2 pF and take VDD from ``{vdd}``.

=========== ========================================================================================
Bench       Method
=========== ========================================================================================
gain        1 kHz AC gain at 61 VCTRL points, fit by scripts/gainfit.py; also the output offset at 1.5 V
ac          AC sweep at VCTRL = 1.5 V, -3 dB point against the 1 kHz gain; also the curve at 0.9 V
thd         transient at 1 kHz, harmonics 2 to 10 over two whole periods; the drive is set from an AC run
            and corrected until the output is within 0.1% of 400 mVpp, and the level is printed
noise       .noise at VCTRL = 1.5 V, 400 points a decade from 10 Hz to 20 kHz
cmloop      Tian probe between cm_out and cm_ctl of each cell, voltage and current injection
startup     VDD, VREF, IBIAS, VCTRL and the input common mode ramp from zero in 10 us with no operating point;
            settled once both output common modes stay within 20 mV of their means over the last 100 us
            of a 1.2 ms run, and each mean less vcm is that cell's common-mode error
power       average supply power over 1 ms of an idle transient
function    1 kHz tone while VCTRL ramps from 1.5 V to 0.9 V, output swing at both ends
split       gate lines at both control ends and the true overdrive of each triode device
model       command bench scripts/model_bench.py: block simulations, the gain-law model, and the chain's
            own gain at the same 61 points and its .noise, compared (row model_agreement)
cell1       the first cell alone, extracted, loaded by the second cell's schematic, with its gate lines at
            their tt levels; AC sweep at maximum control (signoff/vga_cell_n.toml)
thd_levels  THD at maximum gain from 50 mVpp to 800 mVpp out (crossings configuration, make plots)
=========== ========================================================================================
