frictiongain datasheet
======================

frictiongain amplifies a differential vibration signal with a gain set by one control voltage, VCTRL. The gain in dB rises linearly with VCTRL, from about -13 dB at 0.9 V to about +35 dB at 1.5 V at tt, and the whole chain draws at most 59.3 uW at tt, at maximum gain. Two slow servos null each cell's output offset, so the chain passes no DC: its high-pass corner sits under 1 Hz and 10 Hz is untouched. It runs from 1.62 V to 1.98 V at -40 C to 105 C. It is built in SKY130 from nfet_01v8 and pfet_01v8 devices, the kit's res_high_po and res_xhigh_po resistors and its MIM capacitors.

Two folded-cascode gain cells are cascaded. In each cell a triode MOS device R1 degenerates the input pair and a triode MOS device R2 loads the outputs, and the two are driven by opposite control lines. A control splitter turns VCTRL into the gate lines, and a bias generator runs every block from a 1 uA bench current. An offset servo around each cell senses the cell's outputs, integrates their difference on 36 pF and returns a small correcting current into the same outputs.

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
              own CMFB   |  |  o1n  +-------------+
                         |  |         own CMFB  |  |
                      +--v--v--+              +--v--v--+
                      |dc_servo|              |dc_servo|
                      +--------+              +--------+
              senses and corrects o1p/o1n    senses and corrects OUTP/OUTN

Where the figures come from
---------------------------

Unless a figure says otherwise, it comes from ``signoff run signoff/frictiongain.toml`` (the CI run of this release, which ``make signoff`` repeats). In that run the first cell, vga_cell_n, is simulated from its extracted layout (capacitance only), and bias_gen, ctrl_split, dc_servo and vga_cell_p from their schematics with estimated wire loads. Those figures are marked *extracted* below. Figures marked *model* come from the gain-law model, which the same run evaluates in its model bench. The layout figures come from ``signoff run signoff/vga_cell_n.toml``. Longer records through the model are in doc/model_records.rst (``make model-records``), and the crossings of the specified ranges are in doc/crossings.rst (``make crossings``).

Ports
-----

============ ========= =============================================== ==================================================
Port         Direction Level                                           Limits and notes
============ ========= =============================================== ==================================================
VDD, VSS     supply    1.62 V to 1.98 V, 0 V                           at most 59.3 uW at 1.8 V, tt, at any VCTRL
                                                                       (at most 60 uW)
INP, INN     input     common mode 0.9 V, +/-50 mV                     up to 200 mVpp differential at minimum gain,
                                                                       DC-coupled; the benches drive them through 1 kohm
OUTP, OUTN   output    common mode 0.40 V (vcm), within 25 mV          400 mVpp differential at maximum gain;
                                                                       at least 2 pF on each side
VCTRL        input     0.9 V to 1.5 V                                  gain rises with VCTRL, mid-range at VREF
VREF         input     1.2 V                                           about 0.8 uA by design (1.5 Mohm divider),
                                                                       not counted in the VDD figure
IBIAS        input     1 uA sunk from the pin                          sits about 1.13 V below VDD (four P diodes)
============ ========= =============================================== ==================================================

The input common-mode tolerance of +/-50 mV is held by this datasheet: the gain and THD benches are also run at 0.85 V and 0.95 V (rows ``*_input_cm``).

The inputs are DC-coupled, but the offset servos can null only a small differential DC input. Each servo returns at most 41 nA a side, which covers only a few millivolts of differential DC at the inputs at maximum gain. Beyond that the servos sit at their ends and the output leaves its operating point, so a source with more DC offset must be AC-coupled.

The outputs must be loaded with at least 2 pF on each side. Both common-mode loops take part of their phase margin from that load: the phase margins in the results below are shown at 2 pF, and they fall with a lighter load.

Using it in a schematic
-----------------------

xschem/frictiongain.sym is the symbol of the top level. Place it in your own sheet and include spice/frictiongain.spice with the five leaf netlists that ``make netlists`` writes to build/netlist (bias_gen, ctrl_split, dc_servo, vga_cell_n and vga_cell_p). The symbol netlists as ``x1 VDD VSS INP INN OUTP OUTN VCTRL VREF IBIAS frictiongain``, in the order of the ``.subckt``, which tests/test_symbol.py checks. For the first cell as drawn, simulate the extracted netlist of build/layout/vga_cell_n.gds in place of its schematic.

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

Each NMOS element has a partner device. In the first cell the partner is the size of its main device and its gate line sits about 0.26 V below the main line. The first cell's R2 is two halves of four 0.84/3 devices in series, and its partner the same. The second cell's R2 is a chain of 24 devices (0.84/3.3) with a partner chain four times wider, whose line sits about 0.53 V below the main line at tt. The partner conducts only near the low-resistance end of its element's range, so it stretches the conductance ratio that the overdrive limits allow. The second cell's partner is held far below and made wide because closer in it still conducted in weak inversion at maximum gain, where its exponential conductance distorted the 400 mVpp output. The PMOS R1p has no partner.

.. image:: img/gain_law.png

The deviation from a least-squares line, over the 36 dB window centred on the mid-range gain, stays within 1.04 dB at every corner (extracted, worst at ss_cold) and within 0.99 dB in the model.

.. image:: img/linearity.png

The model
---------

scripts/gainlaw.py holds the equations above, and scripts/model_bench.py is the command bench ``model`` that feeds them. At each corner the bench simulates the blocks through the run's own header and netlists, and never uses the chain's gain curve:

- the gate lines and the source potential of every triode element against VCTRL, from the whole chain while VCTRL ramps at 50 V/s (a quasi-static ramp, which at this rate lags by well under 1 mV);
- a copy of each triode device at its element's own source and bulk, swept in gate voltage at 1 mV across it, to which the law above is fitted over the gate range that its lines cover (largest fit error 0.4% of the element's conductance);
- a copy of one unit of every main source (pair, tails, folding devices, sinks, loads, cascodes) at its own terminal voltages at maximum gain, for gm, gmb and gds by 1 mV steps each way, and for its drain-current noise by .noise from 10 Hz to 20 kHz.

The same bench then simulates the chain's own 1 kHz gain at the same 61 control points and its .noise at maximum gain, and prints the largest difference between the two gain curves as error_db (row model_agreement, at most 1 dB).

The input-referred noise of the model sums, for each cell, R1's thermal noise times (1 + eta), the pair's drain noise over gm, each tail's current times (1 + eta) R1/2, each output current times ((1 + eta) R1 + 2/gm)/2, and R2's own current. The second cell's terms are divided by the first cell's gain, and the bench's two 1 kohm source resistances are a term of their own. The cascodes' and the common-mode loops' noise are left out.

============================================ ======= ======= ======== ======= ======= =======
Figure                                       Source  tt      ss_cold  ss_hot  ff_hot  sf_cold
============================================ ======= ======= ======== ======= ======= =======
Largest gain difference, row model_agreement model   0.101   0.177    0.162   0.074   0.126
Gain at maximum control (dB)                 model   35.42   38.81    34.62   31.52   36.52
                                             extr.   35.36   38.64    34.64   31.57   36.40
Gain range (dB)                              model   47.86   49.67    44.48   43.14   48.74
                                             extr.   47.91   49.51    44.67   43.27   48.63
Deviation from the dB-linear fit (dB)        model   0.610   0.989    0.809   0.690   0.815
                                             extr.   0.589   1.042    0.779   0.675   0.830
Input noise, 10 Hz to 20 kHz (uVrms)         model   20.50   16.08    32.70   27.17   15.18
                                             extr.   20.53   16.15    32.77   27.24   15.23
============================================ ======= ======= ======== ======= ======= =======

At tt the model's noise budget at maximum gain is, in uVrms: first cell tails 12.1, first cell outputs (folding sources and sinks) 12.1, first cell R1 7.2, first cell pair 6.6, first cell R2 2.0, second cell 4.9 in all, source resistance 0.8.

At a 1 mV control step the model's deviation from the dB-linear fit stays within 1.19 dB at every corner and crossing (worst at fs, 1.62 V, -40 C), and within 0.86 dB in each of 200 mismatch samples at tt. doc/model_records.rst lists both, from the two ``signoff sim`` commands of ``make model-records`` on this state of the project. The noise budget above is from the model bench at tt on this state.

Results
-------

Every row below is from transistors with the first cell extracted (*extracted*), except model_agreement, which compares the model with those transistors.

================================================== ================ ======= ======== ======= ======= =======
Row                                                Limit            tt      ss_cold  ss_hot  ff_hot  sf_cold
================================================== ================ ======= ======== ======= ======= =======
Gain at maximum control (dB)                       at least 26      35.4    38.6     34.6    31.6    36.4
Gain range (dB)                                    at least 40      47.9    49.5     44.7    43.3    48.6
Deviation from the dB-linear fit (dB)              at most 1.5      0.59    1.04     0.78    0.68    0.83
-3 dB bandwidth at maximum gain (kHz)              at least 40      68.7    79.4     45.5    57.1    85.9
THD, 400 mVpp out, maximum gain (%)                at most 1        0.49    0.57     0.68    0.67    0.30
THD, 400 mVpp out, VCTRL = 1.2 V (%)               at most 1        0.43    0.24     0.64    0.79    0.30
THD, 200 mVpp in, minimum gain (%)                 at most 1        0.48    0.73     0.36    0.30    0.81
Input noise, 10 Hz to 20 kHz (uVrms)               at most 50       20.5    16.1     32.8    27.2    15.2
Phase margin, first cell's loop (deg)              at least 50      57.4    54.5     57.6    62.5    55.5
Phase margin, second cell's loop (deg)             at least 50      69.4    69.9     69.2    65.1    66.8
Start-up settling (us)                             at most 1000     60.8    63.8     64.7    59.0    61.9
Output common-mode error, either cell (mV)         at most 25       6.4     3.3      3.4     10.8    9.0
Transient gain span (dB)                           at least 40      47.8    49.3     44.6    43.2    48.5
Servo high-pass corner (Hz)                        at most 1        0.58    0.51     0.44    0.83    0.68
Gain at 10 Hz below gain at 1 kHz (dB)             at most 0.5      -0.05   -0.04    -0.06   -0.06   -0.04
Servo settling from power-up (s)                   at most 2        1.14    1.73     0.54    0.24    1.14
Model against transistors (dB)                     at most 1        0.10    0.18     0.16    0.07    0.13
Supply power at VCTRL = 1.5 V, the largest (uW)    at most 60       59.3
================================================== ================ ======= ======== ======= ======= =======

THD meets its limit at every corner at maximum gain, at VCTRL = 1.2 V (a row of the project's own, because an AGC loop holds the output at its set level at every gain) and at minimum gain, and the THD bench holds the output at 400 mVpp within 0.1% everywhere. Each R2 element is a chain of short devices in series, which lowers its third harmonic when hot in the kit's models (0.68% at ss_hot, about 0.88% with one long device). That gain comes from the models' short-channel terms, so silicon may show less of it. The second cell's output common mode is held within 9 mV of vcm at every corner by replicas of its input tails and of its common-mode sense tails (doc/failures.rst). The first cell's is within 10.8 mV. Supply power at tt is 58.70 uW at VCTRL = 0.9 V, 59.02 uW at 1.2 V and 59.34 uW at 1.5 V (power bench of the sign-off run), so its row takes 59.34 uW, 1.1% under the limit. It rises towards maximum gain because the splitter's vg1p sink draws half of the steered current from VDD (doc/failures.rst). VREF's own 0.8 uA into the vcm divider is not in these figures. The bandwidth at ss_hot meets its row by 13.6%. With both servos closed the chain is a high-pass whose corner stays under 0.85 Hz at every corner, and its gain at 10 Hz is within 0.07 dB of its gain at 1 kHz. After power-up the output offset settles within 5 mV of its final value in 0.24 s (ff_hot) to 1.73 s (ss_cold). The phase margins are the worst of VCTRL = 0.9 V, 1.2 V and 1.5 V. The first cell's loop has the least margin at maximum gain. After an overload that drives the servos to their ends, recovery takes longer than power-up: in a scratch run at sf_cold that forced the first cell's outputs apart, the outputs stayed saturated for about 1 s and the output was still 8.8 mV from its final offset at 3 s. The two servos are cascaded first-order high-passes.

Mismatch
~~~~~~~~

Each row below is judged in 20 fixed-seed samples (extracted), at tt and, where marked, at ss_hot or ff_hot, in the draw that ``signoff run`` makes. The second draw was made with ``signoff sim signoff/frictiongain.toml thd --corner tt --samples 20 --seed 2`` and ``signoff sim signoff/frictiongain.toml gain --corner tt,ff_hot --samples 20 --seed 2`` on this state of the project, outside CI. The row at sf_cold is not a row of the specification. It was run with ``signoff sim signoff/frictiongain.toml thd --corner sf_cold --samples 20``, outside CI.

============================================ ================ ============================ ============================
Figure                                       Limit            CI's draw                    Second draw (seed 2)
============================================ ================ ============================ ============================
Gain at maximum control, tt (dB)             at least 26      33.0 to 38.0 (sigma 1.30)    32.6 to 38.8 (sigma 1.30)
Gain at maximum control, ss_hot (dB)         at least 26      32.6 to 37.1 (sigma 1.19)
Gain at maximum control, ff_hot (dB)         at least 26      29.7 to 33.8 (sigma 1.02)    29.5 to 34.3 (sigma 1.03)
Gain range, tt (dB)                          at least 40      46.3 to 49.4 (sigma 0.90)    45.4 to 50.5 (sigma 1.16)
Gain range, ss_hot (dB)                      at least 40      43.3 to 46.0 (sigma 0.83)
Gain range, ff_hot (dB)                      at least 40      42.1 to 44.3 (sigma 0.62)    41.6 to 45.0 (sigma 0.82)
Deviation from the dB-linear fit, tt (dB)    at most 1.5      0.39 to 0.65                 0.44 to 0.66
Output offset at maximum gain, tt (mV)       +/-100           -3.1 to +4.2 (sigma 2.1)     -4.7 to +4.5 (sigma 2.9)
Output offset at maximum gain, ss_hot (mV)   +/-100           -1.2 to +6.1 (sigma 1.9)
Output offset at maximum gain, ff_hot (mV)   +/-100           -1.8 to +5.8 (sigma 1.9)     -2.4 to +5.4 (sigma 2.5)
THD at maximum gain, tt                      at most 1%       0.31% to 0.68%, none over    0.38% to 0.73%, none over
THD at maximum gain, ss_hot                  at most 1%       0.54% to 0.87%, none over
THD at maximum gain, sf_cold                 at most 1%       0.12% to 0.60%, none over,
                                                              partly by cancellation
============================================ ================ ============================ ============================

The output offset servos hold the output offset within 6.2 mV in every sample. The maximum-gain sigma comes from the R2 floors, which move with the gate lines and with the first cell's output common mode, R2's source. It is 1.30 dB at tt on both draws. THD at maximum gain in mismatch is met at tt on both draws and at ss_hot, where the rows of the specification place it. ngspice draws each device's mismatch in netlist order, so the five devices added to the splitter for its supply current gave every later device a new draw. The die of the earlier second draw that reached 0.94% at tt is no longer among the samples, and it was not examined. At sf_cold it is met in 20 samples (it missed in 6 of them while the sense tails sat on vbp). But the sense tail on the high output still leaves saturation at the output's peaks when the second cell's common mode sits high, which it does in some samples because that common mode spreads by about 13 mV in mismatch. Its 2 kHz ripple then moves R2's overdrive and the second cell's own third harmonic turns expansive and cancels part of the first cell's. Both stand in signoff/pending (doc/failures.rst). THD at VCTRL = 1.2 V has no mismatch row.

The project also holds the overdrive floors of the plan as rows of its own, measured by the split bench from the simulated gds of a copy of one device of each triode element, with the element's drawn geometry, at its gate line and source (extracted). The floors of R1 and of both R2 elements miss at every corner or most of them and stand in signoff/pending. THD, which the floors were meant to protect, is met at every corner and sample.

================================================ =========== ======= ======== ======= ======= =======
Device and end                                   Floor       tt      ss_cold  ss_hot  ff_hot  sf_cold
================================================ =========== ======= ======== ======= ======= =======
R1 at minimum gain (V)                           0.15        0.152   0.130    0.158   0.172   0.130
R1p at minimum gain (V)                          0.10        0.127   0.113    0.136   0.141   0.113
First cell's R2 at maximum gain (V)              0.10        0.076   0.061    0.087   0.095   0.068
Second cell's R2 at maximum gain (V)             0.25        0.206   0.185    0.194   0.216   0.184
R1 at maximum gain (V), row r1_top               at least    0.568   0.533    0.524   0.575   0.525
                                                 0.45
Supply less the highest NMOS line (mV)           120         306     141      161     480     163
================================================ =========== ======= ======== ======= ======= =======

Curves
------

The frequency response at both ends of the control range, at tt and at ss_hot, where the bandwidth is lowest (ac bench, extracted):

.. image:: img/response.png

The input-referred noise density at maximum gain (noise bench, extracted):

.. image:: img/noise.png

THD at maximum gain against the differential output level, at tt and ss_hot. This sweep is not part of the sign-off run. ``make plots`` runs it as ``signoff sim crossings/frictiongain.crossings.toml thd_levels --corner tt,ss_hot`` (benches/thd_levels.sp, extracted) and draws every plot on this page from it and from the last sign-off run:

.. image:: img/thd_levels.png

At 400 mVpp the sweep gives 0.49% at tt and 0.68% at ss_hot, the same as the thd bench within 0.01%. THD reaches 1% near 540 mVpp at tt and 480 mVpp at ss_hot. The plot is from ``make plots`` on this state of the project.

THD at 400 mVpp out against gain, as an AGC loop would hold the output, at tt, at ff_hot, the worst corner at VCTRL = 1.2 V, and at sf_cold. ``make plots`` runs it as ``signoff sim crossings/frictiongain.crossings.toml thd_gain --corner tt,ff_hot,sf_cold`` (benches/thd_gain.sp, extracted), with VCTRL from 1.1 V to 1.5 V. Below about 5 dB of gain the input exceeds the 200 mVpp that the specification names at minimum gain:

.. image:: img/thd_gain.png

From VCTRL = 1.15 V (about 5 dB of gain) to maximum gain THD stays under 1% at all three corners. ff_hot is the worst, 0.57% to 0.79% from 9 dB up, and sf_cold the best, 0.09% to 0.41%. Under about 6 dB the input is larger than the 200 mVpp that the specification names and THD rises past 1% (1.3% to 2.6% at VCTRL = 1.1 V).

The low-frequency response at maximum gain with both offset servos closed, at tt, ss_hot and ff_hot, the fastest corner (servo bench, extracted):

.. image:: img/servo_response.png

Blocks
------

bias_gen
    Takes IBIAS into four diode-connected P units and gives the unit gate lines vbn and vbp (0.5 uA in an nfet W=2 L=8 or a pfet W=4 L=8) and the wide-swing cascode lines vbnc and vbpc. vcm (0.40 V) is VREF divided by three in res_high_po. It is sized for 3.0 uA from VDD, including IBIAS.

ctrl_split
    An NMOS pair degenerated by 456 kohm of poly steers (VCTRL - VREF)/Rs between its halves. The drains fold through PMOS sources and cascodes into NMOS mirrors, which keeps them near VDD - 0.2 V over the whole control range. Mirrored copies of the steered current flow through a poly resistor per line into a diode-connected replica of the line's device. The replicas sit at the device's own source potential: the midpoint of R1 for vg1n, a copy of vcm for vg2a and vg2b, and a replica of the second pair's source for vg1p. Every current in the lines is referred to a poly resistor, so each line's offset from its replica is a resistor ratio. The voltage across that resistor is vcm less the difference of two PMOS source-gate voltages at densities about 25 to 1, a step that grows with temperature. The line offsets therefore shrink when hot and grow when cold, which offsets the replicas' own overdrive, itself proportional to temperature. Every unit mirror is W=5 L=20 (NMOS) or W=10 L=20 (PMOS), because each line copies about ten of them and a 1% error in one unit moves a line by about 4 mV. The local PMOS line vbpr, which every fold source and offset source copies, comes from four units under a cascode at vbpc, so that it sees the fold sources' own drain voltage. Every NMOS copy of the local line vbnr, and its diode, stands on 250 kohm of poly (about 0.1 V), which cuts each copy's threshold error and its drain-voltage error about 2.5 times. The line current at each floor then moves less than half as far over temperature as without it. The vg1p line is pulled down by two wide devices (W=20 L=8) in weak inversion, which stay saturated down to 0.1 V. Their master takes half the steered current from one unit of the PMOS master diode, which is two units, as is every other copy of that current. Each other copy drawn from VDD has a twin that falls as it rises, so this half is the only part of the splitter's current that follows VCTRL: 13.66 uA at 0.9 V and 14.02 uA at 1.5 V at tt (scratch operating points of the power bench's deck).

dc_servo
    One around each cell. A PMOS pair (W=16 L=4, n-wells on its common source) on a 20 nA tail senses the cell's outputs. Its NMOS loads (W=48 L=4) divide the pair current by about 700 into stacks of three W=1 L=20 devices, and PMOS and NMOS mirrors, each a stack of four W=1 L=20, integrate the difference on C1, 36 pF of MIM from the integrator node to vcm, so the node starts at vcm at power-up. A PMOS pair (W=24 L=1) with 5.9 Mohm of xhigh poly between its split 41 nA tails returns up to 41 nA a side into the cell's outputs, and two equal NMOS sinks take the tails' current back, so no common-mode current reaches the cell. The tails copy a device held at their own drain voltage by a replica of the correcting pair. Every mirror is long and narrow: long for a servo input offset of about 1.7 mV sigma, narrow for little junction leakage at the integrator node when hot. The chain's high-pass corner is 0.44 Hz to 0.83 Hz over the corners, and after power-up the output settles within 5 mV of its final offset in at most 1.7 s (servo bench). The servos are not laid out.

vga_cell_n
    NMOS pair (two W=64 L=4 per side, 2.2 uA a side) on split tails, R1 (W=1 L=10 halves with partners) between the sources, R2 (two halves of four W=0.84 L=3 in series, with a partner chain the same) between the outputs, folding PMOS sources 40 um long, PMOS cascodes and output sinks from vbn. Each current source is sized for mismatch and flicker noise: tails of four series pairs W=8 L=16 a side, folding sources of five series pairs W=8 L=20 a side fed from four copies of a tail unit into four copies of a folding source, so that the output branch stays one tail unit (0.54 uA) over the corners. The common-mode loop senses both outputs against vcm with two PMOS pairs and trims three eighths of the output sink current through a series-pair sink (W=1.5 L=8), beside a fixed series-pair sink (W=5 L=16) from vbn. The loop returns about 1.5 uS a side, which holds the output common mode within 11 mV of vcm at every corner.

vga_cell_p
    PMOS pair (W=40 L=1) on split 1 uA tails, R1p (W=1.25 L=3.5 halves) between the sources, NMOS folding sinks (three W=8 L=8 units a side), cascodes W=8 L=2 in weak inversion, PMOS cascoded output sources, and R2 as a chain of 24 devices W=0.84 L=3.3 with a partner chain W=3.36. The cascodes take their gate from a local replica, a vbp unit into a copy of the cascode standing on 290 kohm of poly, so the fold sits at 0.13 V to 0.16 V at every corner and the cascode keeps its saturation at the output's negative peak. Every folding sink is on the common-mode loop. Its loop diode is one sink unit held at the sinks' own drain voltage by a cascode copy, so the loop needs no correction current. The sense pairs (W=32 L=1) sit on split 8/8 tails with 2.4 Mohm of poly between them, which keeps them linear over the swing and puts the crossover near 130 kHz. Two local lines set the tails. On vbt, one 16/8 tail unit runs into a copy of half an input device with its gate at vcm, so it stands at the input tails' own source-drain voltage, and a cascoded NMOS mirror sets its current to that of two 4/16 units on vbp held at the sense pairs' source level. On vbs, two 8/8 sense-tail units run into a copy of the sense devices with its gate at vcm, and a second copy of the same mirror sets their current to the same reference. Every tail then carries the current that the sinks expect at every corner, at a low saturation voltage (0.077 V for the sense tails at sf_cold), and the loop needs no correction current.

Layout of the first cell
------------------------

layout/vga_cell_n.tcl places the kit's devices through Magic's generators and wires them, and ``make layout`` writes build/layout/vga_cell_n.gds. The cell is 234.5 um by 115.6 um. The input pair is a common-centroid quad with dummies, R1 and R2 are interdigitated with their partners and dummies, each half of R2 and of its partner is one device of four fingers in series, the tails and folding sources of the two sides are interleaved, the four fold-bias copies of a tail unit stand at both ends of the two tail rows and the four fold-bias diodes among the folding sources, and R2 sits in an isolated p-well on deep n-well tied to vcm. Every port is labelled on metal4. ``signoff run signoff/vga_cell_n.toml`` passes DRC in both decks and LVS, and the extracted cell, loaded by the second cell and its own offset servo, has a bandwidth at maximum gain of 385 kHz at tt, 356 kHz at ss_cold and 406 kHz at ff_hot (at least 160 kHz). Its bench drives the cell from the real bias generator and splitter at VCTRL = 1.5 V, so the gate lines follow the corner.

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
cmloop      Tian probe between cm_out and cm_ctl of each cell, voltage and current injection, at VCTRL =
            0.9 V, 1.2 V and 1.5 V; the worst margin of each loop is its row
startup     VDD, VREF, IBIAS, VCTRL and the input common mode ramp from zero in 10 us with no operating point;
            settled once both output common modes stay within 20 mV of their means over the last 100 us
            of a 1.2 ms run, and each mean less vcm is that cell's common-mode error
power       average supply power over 1 ms of an idle transient at VCTRL = 0.9 V, 1.2 V and 1.5 V; the
            largest is its row
function    1 kHz tone while VCTRL ramps from 1.5 V to 0.9 V, output swing at both ends
split       gate lines at both control ends and the true overdrive of each triode device
servo       AC sweep from 0.01 Hz at maximum gain for the high-pass corner and the gain at 10 Hz against 1 kHz,
            then 4 s from a dead supply with 1 mV of input offset, settled once the output offset stays
            within 5 mV of its final value
model       command bench scripts/model_bench.py: block simulations, the gain-law model, and the chain's
            own gain at the same 61 points and its .noise, compared (row model_agreement)
cell1       the first cell alone, extracted, loaded by the second cell's and its servo's schematics, with its gate lines from
            the real splitter; AC sweep at maximum control (signoff/vga_cell_n.toml)
thd_levels  THD at maximum gain from 50 mVpp to 800 mVpp out (crossings configuration, make plots)
=========== ========================================================================================
