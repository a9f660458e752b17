Design failures
===============

Each failure met while building the first cut, with its cause and its fix. Figures are from schematic simulations in ngspice.

bias_gen did not start at ss_cold
    The first cut cascoded the IBIAS input mirror with vbpc, which comes from vbn, which came from that mirror. At ss_cold the block rested at zero current (vbn 0.03 V). The input mirror now has no cascode, so every line follows from IBIAS alone. The cost is about 1% of mirror error.

vg1p compressed near the bottom of its range
    The vg1p line was pulled down by an N unit, which leaves saturation near 0.13 V. The line ran 0.256 V, 0.145 V, 0.105 V over the control range instead of evenly. A copy of the steered current now feeds a wide master (W=20 L=8) whose twin sinks the line in weak inversion and stays saturated at 0.1 V.

First cell's common-mode loop at 0.3 deg of phase margin
    The loop drove the whole long output sinks, so the loop-output node carried their large gates and its pole sat under the crossover set by the small output capacitance. Degenerating the sense pairs lowered the crossover, but the systematic sink current error then pulled the output common mode 100 mV low. The sink is now split into a fixed long device and a small controlled device fed from three loop diodes, which gives 69 deg to 79 deg over the corners.

First cell's output common mode 21 mV high
    The series-stacked tail units carry 0.469 of a unit each, not half, so the output branch carried 0.56 uA while the fixed and controlled sinks took 0.54 uA at balance. The fixed sink was widened to W=1.58 to take the difference.

Input noise 77 uVrms at tt
    The first cell's output sinks and folding sources ran at 1 uA and low overdrive, and their noise refers to the input through R1. The output branch now carries 0.5 uA, the folding sources run at 0.3 V of overdrive on their own bias, the sinks are long, and the tails are series pairs of units with four times the area. Noise fell to 44 uVrms at tt. It is still above its limit when hot (70.8 uVrms at ss_hot), because R1 grows as mobility falls.

Replica pair on INP and INN
    The R1 replica's source was first taken from a small replica pair gated by the inputs. In weak inversion its common source moves with the square of the differential input, so vg1n moved at twice the signal frequency and THD at minimum gain was 6.6% at tt. R1 is now split in two and the splitter follows its midpoint, which gave 0.46%.

Second cell's output swing clipped by its cascode
    Four NC units in parallel as the folding cascode raised the fold node to 0.26 V, and a W=1 L=4 cascode dropped it to 0.13 V, where the sinks left saturation. THD at maximum gain was 1.1% and 2.1%. A W=2 L=2 cascode holds the fold near 0.19 V and gave 0.56% at tt.

Range of 34.6 dB at ss_hot
    Every line offset was a bias-generator current times a poly resistor, so the lines rose with the high-resistance corner and lost range at their floors. The splitter now takes all its line currents from vcm across an 800 kohm poly resistor, so each offset is a resistor ratio. The range at ss_hot became 41.0 dB.

Replicas at an inversion level of 0.5
    Replicas sized for zero overdrive at every temperature, with the centre set by a resistor-ratio current instead, spread the floors further over the corners (the first cell's R2 from 0.052 V to 0.151 V at maximum gain) and cut the range at ff_hot to 37.4 dB. The replicas went back to an inversion level of about 2.

Floors low when cold
    With a temperature-flat line offset, the replicas' own overdrive, which is proportional to temperature, set every floor about 45 mV lower at ss_cold than at tt. R1 fell to 0.116 V at minimum gain and THD at minimum gain to 1.16% at ss_cold. The reference resistor now sees vcm less the difference of two PMOS source-gate voltages at densities about 25 to 1, a step proportional to temperature, so the line offsets grow when cold. R1 now sits at 0.132 V at ss_cold and THD at minimum gain at 0.85%. The range at ff_hot rose from 40.5 dB to 41.2 dB.

THD read through ngspice's fft
    The first THD bench took ngspice's fft over the last two periods. The fft pads to a power of two, which leaks the fundamental into every bin and read 3.9% where the harmonics gave 1.0%. The bench now takes each harmonic by its own Fourier sum over exactly two periods.

Noise integrated at 20 points a decade
    ngspice's noise integral over-counts a flat spectrum by 3% at 20 points a decade. The noise bench uses 400 points a decade, which agree with the analytic value to 0.1%.

Gain range lost when the fit window does not fit
    The gain script first exited with an error when the range was under 36 dB, which made sign-off discard the range and maximum gain of that run too. It now prints them and leaves out only the linearity figure, which sign-off then reports as not measured.

THD at maximum gain above 1% at three corners (open)
    Ideal resistors put in place of each triode device in scratch runs at tt showed that the two R2 stacks give most of the distortion at maximum gain (1.03% fell to 0.58% without the second cell's R2 and to 0.50% without the first cell's), while R1 and R1p give almost none. Three attempts have been made, and the row stays in signoff/pending:

    1. The second cell's R2 floor raised to 0.25 V and the first cell's to 0.10 V: THD 0.91% at tt and 1.30%, 1.44%, 1.16% at ss_cold, ss_hot and ff_hot, with the range at ff_hot down to 39.7 dB.
    2. A second partner stack on each R2 with both floors raised further: maximum gain fell to 22 dB at ff_hot and THD at tt rose to 1.27%, because the first cell then runs a larger input.
    3. Longer R2 devices (L=15 and L=20) to win the gain back: the operating point did not converge at ss_cold and one other corner.

R1 at maximum gain is 5.2/gm, not 8/gm
    With its partner conducting at maximum gain, R1 comes to 222 kohm against a pair gm of 23.4 uS at tt, which is 5.2/gm. The 2/gm term then takes about 2.9 dB off the top of the first cell's law, against 1.9 dB at 8/gm. The range still meets its limit at every corner, and a longer R1 has not been tried yet.

Input noise above 50 uVrms when hot (open)
    Noise is 70.8 uVrms at ss_hot and 52.8 uVrms at ff_hot. At ss_hot the first cell's output sinks give about 45% of the noise power, and its folding sources and tails most of the rest. All of it refers to the input through R1, which grows as mobility falls. One attempt cut the first cell's output branch from 0.56 uA to 0.31 uA, with the common-mode loop trimming a fifth of it. That gave 62.9 uVrms at ss_hot and 47.2 uVrms at ff_hot, but THD at maximum gain at tt rose from 0.97% to 1.03%, so the attempt was not kept.
