Design failures
===============

Each failure met while building the design, with its cause and its fix. Figures are from schematic simulations in ngspice, except where an entry says that the first cell was simulated from its extracted layout.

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
    Every line offset was a bias-generator current times a poly resistor, so the lines rose with the high-resistance corner and lost range at their floors. The splitter now takes all its line currents from vcm across a poly resistor (in the design as built, three 186.67 um segments of res_high_po, about 560 kohm), so each offset is a resistor ratio. The range at ss_hot became 41.0 dB.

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

Input noise above 50 uVrms when hot
    Noise was 70.8 uVrms at ss_hot and 52.8 uVrms at ff_hot. At ss_hot the first cell's output sinks gave about 23% of the noise power, its folding sources 17% and its tails 37%, most of it flicker noise of small devices, and all of it refers to the input through R1 + 2/gm, which grows as mobility falls. A first attempt cut the first cell's output branch from 0.56 uA to 0.31 uA: 62.9 uVrms at ss_hot and 47.2 uVrms at ff_hot, but THD at maximum gain at tt rose from 0.97% to 1.03%, so it was not kept. The fix doubles the pair current to 2.2 uA a side, so the pair's gm doubles and R1 (now W=1) halves at the same gate lines, and it rebuilds every current source of the first cell with four times the area (tails as series pairs W=8 L=16, folding sources as series pairs W=8 L=20). Noise fell to 33.9 uVrms at ss_hot and 20.5 uVrms at tt, for 4 uW more supply power.

Output offset filled the R2 window in mismatch
    Twenty samples at tt gave an output offset at maximum gain of -375 mV to +130 mV, and THD over 1% in 14 of them. The kit's mismatch is a threshold shift of 3.36 mV um over the square root of the gate area for nfet_01v8 and 5.86 mV um for pfet_01v8. A small-signal sum of each device's threshold sigma times its gm times its transfer to the output put the folding PMOS sources of the first cell at 36% of the output offset variance, its controlled sinks at 22%, its tails at 20% and its fixed sinks at 10%, all small devices in weak or moderate inversion. The first cell now has folding sources 40 um long (two W=8 L=20 in series), whose current mismatch halves at the same overdrive, tails of 256 um2 per unit, a fixed sink from vbn and a controlled sink that carries only a fifth of the output branch. The second cell's folding sinks went from W=2 L=8 to W=3.6 L=16. The same sum now gives about 30 mV of output sigma at tt, of which the second cell carries about a third.

Output branch lost at the corners
    The first redesign of the first cell fed its folding sources from a PMOS diode at a fixed current while the tails came from vbn, so the output branch, the difference of 2.7 uA and 2.2 uA, moved by more than the common-mode loop's trim range between corners. At ss_cold the outputs fell to ground. The folding bias now flows from a copy of a tail unit (a series pair W=8 L=16 from vbn) into a copy of a folding source, so the output branch stays one unit of the tails, and the fixed output sinks are from vbn too.

Folding bias starved at ss_cold
    A folding source 40 um long at W=4 needed 1.52 V of source-gate voltage at ss_cold, which left the tail copy that feeds it 0.10 V, in triode. The folding current fell below the tails and the outputs went to ground. At W=8 the series pair needs 1.36 V, which leaves 0.16 V.

Long current sources in the second cell moved THD
    Making the second cell's tails and output sources long as well (W=9.2 L=16) cut its offset share further but raised THD at maximum gain at tt from 0.89% to 1.74% and at ss_cold to 3.9%, while ff_hot fell to 0.41%. THD at maximum gain turns on a cancellation between the stages whose balance follows these currents. Only the long folding sinks were kept.

THD judged below its output level
    The THD bench corrected its drive once for compression. At ss_cold the output then reached only 384 mVpp to 388 mVpp, so THD at maximum gain was judged below the 400 mVpp that the specification names. The bench now repeats the correction until the output is within 0.1% of 400 mVpp and prints the level, which the rows thd_level and thd_level_mismatch hold within 2%.

Planted circuit fault lost with the drawn first cell
    Once the chain simulates the extracted first cell, a fault in its schematic changes nothing that a bench sees. The circuit fault now sits in the second cell: its controlled sinks at W=8 instead of the loop diode's W=2. Three times the width left 51 deg of phase margin, which the row does not catch, so the fault is four times, which gave 40 deg to 43 deg.

THD at maximum gain above 1% when hot (open)
    Ideal resistors put in place of each triode device in scratch runs located the distortion. In the first cell all of it comes from R2 (0.47% to 0.50% at its output with R2 as drawn, 0.004% with an ideal R2). In the second cell at ss_hot, R2 adds about 1.6% and the rest of the cell about 0.5%. Attempts, each with its figures at tt, ss_cold, ss_hot and ff_hot:

    1. The second cell's R2 floor raised to 0.25 V and the first cell's to 0.10 V: 0.91%, 1.30%, 1.44%, 1.16%, with the range at ff_hot down to 39.7 dB.
    2. A second partner stack on each R2 with both floors raised further: maximum gain fell to 22 dB at ff_hot and THD at tt rose to 1.27%.
    3. Longer R2 devices (L=15 and L=20) to win the gain back: the operating point did not converge at ss_cold and one other corner.
    4. The first cell's pair gm doubled with R1 and R2 halved, so that the first cell keeps its share of the gain: 1.01%, 1.71%, 1.66%, 1.37%, judged at a level that reached only 384 mVpp at ss_cold.
    5. The second cell's R2 partner, whose line sits 0.3 V below the main line, still conducts in weak inversion at maximum gain, and an ideal resistor in its place cut THD at tt from 0.89% to 0.23%. Its offset is now 0.4 V, which turns it off at maximum gain: 0.50%, 0.72%, 2.07%, 0.59%, with the first cell extracted and the range at ff_hot at 42.5 dB. The same step on the first cell's partner changed nothing and cost 1 dB of range, so it was not kept.

    The row stays in signoff/pending for ss_hot. Raising the second cell's R2 floor at ss_hot needs its gate line higher at minimum gain, where the line headroom already stands at 143 mV against its 120 mV row at ss_cold.

Second cell's output runs away at sf_cold (open)
    At sf, 1.62 V and -40 C, found by the crossings run with the first cell extracted, the second cell's output at maximum gain follows its small-signal gain of 5.3 up to 200 mVpp, but at 400 mVpp one output jumps to 1.15 V and the THD bench's drive correction ends at 115 mVpp. The first cell's common mode also sits 34.6 mV low there, because its output branch falls to 0.86 of a tail unit while the fixed sink stays at 0.75. The cause of the runaway is the second cell's common-mode sense: its PMOS pairs run in weak inversion, linear over only about 70 mV, so at large swings the sensed common mode is wrong, the output common mode rises, R2's overdrive falls and the gain expands. In a scratch run with a poly resistor of 800 kohm between the sources of each sense pair on split tails, the output reached 386 mVpp at sf_cold, but THD at maximum gain rose to 1.97% at tt and 2.53% at ss_hot, because the lower loop gain moves the output common mode that R2 sees. The pairs cannot leave weak inversion, since at ss_cold they sit 1.22 V below the supply with their gates at vcm. The crossing stands in signoff/pending for the second cell's redesign.

R1 at maximum gain is 5.2/gm, not 8/gm
    With its partner conducting at maximum gain, R1 comes to 222 kohm against a pair gm of 23.4 uS at tt in the first cut, which is 5.2/gm. The 2/gm term then takes about 2.9 dB off the top of the first cell's law, against 1.9 dB at 8/gm. The redesign for noise kept the ratio, doubling the gm and halving R1. The range still meets its limit at every corner.

Model 2.4 dB above the transistors at maximum gain
    The first cut of the gain-law model used 2R2/(R1 + 2/gm) with each triode element fitted to a law whose weak-inversion slope was half the device's, and it read 2.4 dB high at tt. Three causes were found, one cell at a time, against operating points of the schematic. The triode law lacked the EKV factor exp(x)/(1 + exp(x)), which left fits 15% to 75% off. The first cell's pair has its bulk at VSS, so the source signal also acts on gmb, which lengthens R1 by 1 + gmb/gm (0.22), worth 1.5 dB. The gm and gmb came from one-sided 1 mV steps, which read an exponential device 1.5% high and low; central steps fixed that. With the folding loss and the output resistance added, the error fell to 0.2 dB at tt.

Model 2.5 dB below the transistors at ss_cold
    At ss, 1.62 V and -40 C the second cell's PMOS tails leave saturation (1.2 Mohm a side against R1p of 0.8 Mohm), and each tail stands across its half of R1p. The model now takes each tail's output resistance from its unit copy and puts it across R1, and the error at ss_cold is 0.12 dB. The same run showed that the triode fits had to weigh each point against the element's least conductance, because at -40 C the partner's deep weak-inversion points had steered the fit 5% off.

Gate lines moved together in mismatch
    In 20 samples at tt the gate lines varied with a sigma of 29 mV to 42 mV at every control point, and vg1n, vg2a and vg2b moved up and down together. The first cell's R2 sits at about 80 mV of overdrive at maximum gain, so the chain's maximum gain had a sigma of 4.8 dB and the range fell to 36.8 dB in one sample. A small-signal budget found the shared cause: a 1 mV source in series with each gate of ctrl_split and bias_gen, the shift of every line, and the kit's threshold sigma (3.356 mV um over the square root of the gate area for nfet_01v8, 5.856 mV um for pfet_01v8) put 17 mV to 24 mV of each line in the single NMOS copy and PMOS diode (W=2 L=8 and W=4 L=8) that make vbpr. Every fold source and partner-offset source copies vbpr, and the fold, which is two units of vbpr less the pair's current, doubles the error. The reference mirror MRD and MRC (W=2 L=2.5) came next with 4 mV to 12 mV, then the unit mirrors of each line at 2 mV to 8 mV each. Every unit mirror of the splitter is now W=5 L=20 (NMOS) or W=10 L=20 (PMOS), the vbpr copy and diode are four units each, and MRD and MRC are W=16 L=10. The same budget now gives 8 mV to 11.5 mV, and 20 samples give a line sigma of 8.9 mV to 10.5 mV and a maximum-gain sigma of 2.0 dB. The budget's largest remaining terms are spread over the partner sinks, the R1p replica and the bias generator's vbp copy, each about 3 mV, so the 5 mV target needs a further halving of most of them.

Long PMOS copies short of their diode
    The first resize moved every line down by 40 mV to 110 mV and cut the range at ff_hot to 38.6 dB. An L=20 PMOS copy at 0.27 V of source-drain voltage carries 3.2% less than its diode at 1.17 V (0.8% at L=8), and the fold sources sit at 0.27 V, so the fold lost twice that. The vbpr diode now sits under a cascode at vbpc, the same as the fold sources, so both see the same drain voltage. The partner-offset sources then sit 0.3 V to 0.5 V higher than the cascoded diode and carry about 3% more, so they are drawn 4% narrower (W=9.6). The steering resistor went from 480 kohm to 456 kohm to give back the swing. Every line is now within 15 mV of its level before the resize at all five corners (split bench).


Output offset sigma above 25 mV (open)
    With the gate lines fixed the output offset at maximum gain still has a sigma of 36.5 mV on the CI's draw at tt (-129 mV to +37 mV) and 34.2 mV on a second draw (seed 2), against a target of 25 mV that leaves the +/-100 mV row four sigma. A budget of all 230 devices of the chain at VCTRL = 1.5 V and tt, each with a 1 mV source in series with its gate and the kit's threshold sigma, gives 34.2 mV: 29.0 mV from the first cell (5.9 mV at its own output, times the second cell's gain), 18.2 mV from the second cell, and nothing from the splitter or the bias generator. In the first cell about thirty devices give 4.7 mV to 5.4 mV each (tails, folding sources, fixed and controlled sinks). In the second cell the controlled folding sinks MSA and MSB (W=2 L=8) give 6.6 mV each, the output sources MPA and MPB (W=4 L=8) 6.1 mV each and the tail units 4.6 mV each. Longer output sources and tails in the second cell were tried once before and moved THD at maximum gain (long current sources in the second cell moved THD, above), and the first cell is drawn, so neither was changed here. The row stands in signoff/pending.
