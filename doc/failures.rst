Design failures
===============

Each failure met while building the design, with its cause and its fix. Figures are from schematic simulations in ngspice, except where an entry says that the first cell was simulated from its extracted layout.

bias_gen did not start at ss_cold
    The first cut cascoded the IBIAS input mirror with vbpc, which comes from vbn, which came from that mirror. At ss_cold the block rested at zero current (vbn 0.03 V). The input mirror now has no cascode, so every line follows from IBIAS alone. The cost is about 1% of mirror error.

vg1p compressed near the bottom of its range
    The vg1p line was pulled down by an N unit, which leaves saturation near 0.13 V. The line ran 0.256 V, 0.145 V, 0.105 V over the control range instead of evenly. A copy of half the steered current now feeds a wide master (W=20 L=8), and two copies of it sink the line in weak inversion and stay saturated at 0.1 V (supply power at maximum gain, below).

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

THD at maximum gain above 1% when hot
    Ideal resistors put in place of each triode device in scratch runs located the distortion. In the first cell all of it comes from R2 (0.47% to 0.50% at its output with R2 as drawn, 0.004% with an ideal R2). In the second cell at ss_hot, R2 adds about 1.6% and the rest of the cell about 0.5%. Attempts, each with its figures at tt, ss_cold, ss_hot and ff_hot:

    1. The second cell's R2 floor raised to 0.25 V and the first cell's to 0.10 V: 0.91%, 1.30%, 1.44%, 1.16%, with the range at ff_hot down to 39.7 dB.
    2. A second partner stack on each R2 with both floors raised further: maximum gain fell to 22 dB at ff_hot and THD at tt rose to 1.27%.
    3. Longer R2 devices (L=15 and L=20) to win the gain back: the operating point did not converge at ss_cold and one other corner.
    4. The first cell's pair gm doubled with R1 and R2 halved, so that the first cell keeps its share of the gain: 1.01%, 1.71%, 1.66%, 1.37%, judged at a level that reached only 384 mVpp at ss_cold.
    5. The second cell's R2 partner, whose line sits 0.3 V below the main line, still conducts in weak inversion at maximum gain, and an ideal resistor in its place cut THD at tt from 0.89% to 0.23%. Its offset is now 0.4 V, which turns it off at maximum gain: 0.50%, 0.72%, 2.07%, 0.59%, with the first cell extracted and the range at ff_hot at 42.5 dB. The same step on the first cell's partner changed nothing and cost 1 dB of range, so it was not kept.

    6. The second cell's output stage was rebuilt against each mechanism in turn (the entries below): 0.65%, 0.70%, 0.83%, 0.83% and 0.51% at tt, ss_cold, ss_hot, ff_hot and sf_cold (thd bench, first cell extracted). The 0.50% at tt before this rested on the second cell's expansive common-mode error cancelling its compressive R2 and cascode. After the rebuild both cells are compressive and add at tt, ss_hot and ff_hot: the first cell gives 0.41% to 0.55% of third harmonic there, and the second cell 0.1% to 0.4% more. At sf_cold they do not add. There the second cell's own third harmonic is expansive (0.77% at maximum gain) and the first cell's compressive third harmonic cancels part of it (THD in mismatch at sf_cold, below). With the second cell's sense tails on their own line (the same entry) both cells are compressive at every corner on nominal devices.

    7. The first cell's R2 was split as the second cell's had been: each half is four 0.84/3 devices in series in place of one 0.84/12, the same drawn length, in the schematic and in the layout. The L=3 devices have a higher threshold in the kit's models, so at the same gate line the element sits about 9 mV lower in overdrive at maximum gain and the first cell's gain is higher (overdrive floors read from stale device copies, below). With the second cell's tails on their replica line as well (second cell's common mode at sf_cold, below), THD at maximum gain is 0.50%, 0.28%, 0.69%, 0.67% and 0.57% at tt, ss_cold, ss_hot, ff_hot and sf_cold (sign-off run, first cell extracted), against 0.89% at ss_hot and 0.91% at ff_hot with the single devices. The gain rests on the kit model's short-channel terms. In a DC sweep of the element alone at equal conductance and 80 mVpp, four 0.84/3 gave 0.32% of third harmonic at ss_hot against 0.55% for one 0.84/12, and 0.48% against 0.51% at ss_cold, with no step at the length-bin edges. By long-channel theory a chain of devices in series is the same as one device of the whole length, so silicon may show less of this gain. Without it THD at maximum gain at ss_hot would be about 0.88% on nominal devices. The shorter devices add channel capacitance at the first cell's output: its own bandwidth at maximum gain fell from 457 kHz to 384 kHz at tt (354 kHz at ss_cold, 400 kHz at ff_hot, cell1 bench), and the chain's at ss_hot is 45.4 kHz, 13% over its limit.

    The row thd_max_gain is met at every corner, and in the CI's 20 samples at tt and at ss_hot (THD in mismatch, below).

Second cell's output runs away at sf_cold
    At sf, 1.62 V and -40 C, found by the crossings run with the first cell extracted, the second cell's output at maximum gain follows its small-signal gain of 5.3 up to 200 mVpp, but at 400 mVpp one output jumps to 1.15 V and the THD bench's drive correction ends at 115 mVpp. The first cell's common mode also sits 34.6 mV low there, because its output branch falls to 0.86 of a tail unit while the fixed sink stays at 0.75. The cause of the runaway is the second cell's common-mode sense: its PMOS pairs run in weak inversion, linear over only about 70 mV, so at large swings the sensed common mode is wrong, the output common mode rises, R2's overdrive falls and the gain expands. In a scratch run with a poly resistor of 800 kohm between the sources of each sense pair on split tails, the output reached 386 mVpp at sf_cold, but THD at maximum gain rose to 1.97% at tt and 2.53% at ss_hot, because the lower loop gain moves the output common mode that R2 sees. The pairs cannot leave weak inversion, since at ss_cold they sit 1.22 V below the supply with their gates at vcm. The rebuilt common-mode loop below holds the output at sf_cold (400 mVpp, 0.51% THD at maximum gain). The first cell's 34.6 mV common-mode error there was taken out later (maximum-gain spread from the first cell's common-mode loop, below).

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


Output offset sigma above 25 mV
    With the gate lines fixed the output offset at maximum gain still has a sigma of 36.5 mV on the CI's draw at tt (-129 mV to +37 mV) and 34.2 mV on a second draw (seed 2), against a target of 25 mV that leaves the +/-100 mV row four sigma. A budget of all 230 devices of the chain at VCTRL = 1.5 V and tt, each with a 1 mV source in series with its gate and the kit's threshold sigma, gives 34.2 mV: 29.0 mV from the first cell (5.9 mV at its own output, times the second cell's gain), 18.2 mV from the second cell, and nothing from the splitter or the bias generator. In the first cell about thirty devices give 4.7 mV to 5.4 mV each (tails, folding sources, fixed and controlled sinks). In the second cell the controlled folding sinks MSA and MSB (W=2 L=8) give 6.6 mV each, the output sources MPA and MPB (W=4 L=8) 6.1 mV each and the tail units 4.6 mV each. Longer output sources and tails in the second cell were tried once before and moved THD at maximum gain (long current sources in the second cell moved THD, above), and the first cell is drawn, so neither was changed here. The output offset servos (below) took it out.

Fold cascode out of saturation when hot
    The second cell's fold cascodes took vbnc from the bias generator, a stack of long diodes whose voltage hardly moves with temperature, while the cascode's own gate-source voltage falls when hot. The fold node sat at 0.19 V at tt, 0.24 V at ss_hot and ff_hot and 0.16 V at ss_cold, so at ss_hot the cascode kept 73 mV at the output's negative peak and left saturation once a cycle. A source in series with vbnc in a scratch copy moved THD at ss_hot from 2.1% at 0 V to 0.64% at -80 mV, but raised it at tt and ss_cold through the common-mode error of the next entry. The cascodes are now 8/2 in weak inversion on a local line vcas: a vbp unit runs into a diode-connected copy of the cascode standing on a 290 kohm poly resistor (MPV, MTV, RV), so the fold sits at the resistor's drop, 0.13 V to 0.16 V over the five corners, and the cascode keeps 0.14 V at the negative peak at ss_hot. Lower than that the sinks leave saturation and the gain falls (46 dB to 34 dB of chain gain at tt as the fold went from 0.135 V to 0.094 V).

Common-mode error of the second cell at twice the signal frequency
    The second cell's output common mode moved by 6 mV at tt and 12 mV at ss_cold at 2 kHz with 400 mVpp out. A triode R2 driven symmetrically is linear only while the common mode of its ends stays put, so this ripple changed R2's overdrive at the peaks and gave -1.3% of expansive third harmonic at ss_cold. Two causes were found. The fixed sinks came from vbn and the sources from vbp, so the loop had to supply a correction current, and its weak-inversion sense pairs lose their transconductance at the peaks, so the common mode rose there until the correction was met. The sense tails also sat at 0.14 V at ss_cold, and their current fell by 5.6% at the peaks. Every fold sink is now on the loop (three 8/8 units a side), and the loop diode MCD is one unit held at the sinks' own drain voltage by a cascode copy MCDC, so the sinks carry three times its current exactly and the loop needs no correction. The sense pairs are 32/1, which leaves their tails 0.18 V at sf_cold, and 2.4 Mohm of poly between the split tails of each pair keeps it linear over the swing. At 400 mVpp the common mode now moves by 0.1 mV at tt, 0.2 mV at ss_hot and ff_hot, 1.4 mV at ss_cold and 4.4 mV at sf_cold. With 50 mV of offset on each side as well, the tail on the high output leaves saturation at sf_cold and ss_cold and the common mode moves by 14 mV at sf_cold (design review of the second cell's output stage, P4), which costs no THD at sf_cold (0.57%) but stays open.

Second cell's common-mode loop at 18 deg of phase margin
    With every sink on the loop and the undegenerated sense pairs, the loop crossed over at 460 kHz to 535 kHz with 18 deg to 31 deg of margin: the gates of six 8/8 sinks load cm_out. Sinks of 4/4 gave 48 deg to 54 deg but double their share of the output offset. The 2.4 Mohm between each pair's tails lowers the sense transconductance, and the crossover fell to 117 kHz to 130 kHz with 68 deg to 73 deg at the five corners. 600 kohm gave 43 deg to 52 deg and 1.2 Mohm 57 deg to 64 deg.

Third harmonic of the second cell's R2
    With the common mode held and the cascode saturated, the second cell's R2 still gave most of the cell's distortion. A DC sweep of the element alone at 200 mV amplitude gave 0.55% of third harmonic at tt and 1.04% at ss_hot for three 0.42/17 devices in series. The figure falls as the element is split into more devices of the same total resistance, 0.26% and 0.51% for twelve 0.42/4.25, and 0.24% and 0.44% for twelve 0.84/8.5, but rises again for devices shorter than about 3 um (0.79% at ss_hot for thirty-six 0.42/1.1). The element is now 24 devices 0.84/3.3 (0.42% at ss_hot), with its partner as the same chain.

R2 partner conducting at maximum gain
    The second cell's R2 partner sat 0.34 V below the main line, so at maximum gain it was just under threshold and carried about 2% of the element's conductance in weak inversion, where its current follows sinh of the voltage across it. Shifting its gate 0.1 V lower in a scratch copy cut THD at maximum gain at tt from 1.33% to 0.96%. The partner is now 0.53 V below the main line (R2BX1 to R2BX3 at L=426) and four times wider than the main device, so that it still stretches the range at minimum gain. The range at ff_hot went from 41.6 dB to 41.5 dB. With the partner three times wider and 0.49 V below, THD at ff_hot was 0.99% and the range 41.9 dB.

Bandwidth lost with the longer R2
    The first 24-device R2 was 8% longer in resistance than before and the bandwidth at ss_hot fell to 38.3 kHz. R1p went from 1/3.5 to 1.25/3.5 and each R2 device from L=4 to L=3.3, so the second cell keeps its gain with a shorter R2, and the bandwidth at ss_hot is now 49 kHz, 23% over its limit.

Attempts on the second cell that were not kept
    Degeneration between split tails of the 8/1 sense pairs, without the other changes, took the sense tails out of saturation at ss_cold and gave 2.3% of expansive THD there. A pair current of 1.5 uA a side, to lower the first cell's swing, cut THD at ss_hot by 0.07% but raised it at ss_cold to 1.22%. A 24-device R2 of 1.68/8.5 lowered the element's own distortion further but its channel capacitance took 1.3 dB of gain at tt.

THD at 400 mVpp and VCTRL = 1.2 V when cold
    An AGC loop holds the output at its set level at every gain, so THD is also judged at 400 mVpp with VCTRL = 1.2 V (rows thd_mid_gain and thd_mid_level). It was 0.44% at tt but 1.18% at ss_cold and 2.13% at sf_cold (scratch run of the thd bench with the first cell extracted). With the first cell's common mode held at vcm (maximum-gain spread from the first cell's common-mode loop, below) it is 0.79% at ss_cold and 1.37% at sf_cold, where the first cell's common mode had sat 34 mV low, and 0.98% at ff_hot (sign-off run). At that control the second cell's gain is only about 2, so the first cell's output swings 190 mVpp, and at sf_cold that output alone carries 1.24% of third harmonic. The second cell adds about 1%. Its partner carries under 0.5 nA there against 224 nA in the main chain, so it is not the cause. A DC sweep at sf_cold puts 11.7% of incremental gain loss at the peak in the first cell and 7.6% in the second, where one half of R1p falls from 0.151 V to 0.107 V of overdrive with 43 mV across it. Which of the first cell's devices gives its part was not separated.

    Scratch copies of the thd bench at sf_cold then shifted one thing at a time. The second cell's output common mode sat 26 mV low (second cell's common mode at sf_cold, above), so each sense pair stood off balance, where its transfer is curved, and the outputs carried 8 mV of common-mode ripple at 2 kHz, which moves R2's overdrive at the peaks. With a source that put the common mode back at vcm, THD at VCTRL = 1.2 V fell to 0.38%. Against that, 100 mV more headroom on the fold cascodes changed it by 0.08%, the R2 partner's gate 100 mV lower by 0.18% and R2's own gate 26 mV lower by 0.17%. The fix is the replica line of the tails, which puts the common mode within 9.7 mV of vcm at sf_cold: THD at VCTRL = 1.2 V is 0.42%, 0.57%, 0.65%, 0.75% and 0.43% at tt, ss_cold, ss_hot, ff_hot and sf_cold (sign-off run, first cell extracted, with the first cell's R2 split as well). thd_mid_gain is met.

THD in mismatch follows the output offset
    The CI's twenty samples give THD at maximum gain of 0.58% to 1.62% at tt, 6 of them over 1%, and 0.77% to 2.76% at ss_hot, 15 of them over 1%. In a scratch run of an earlier step of the rebuild the samples that missed carried a second harmonic that the nominal design does not have, 1.36% in the worst, whose output offset was -83 mV. With 94 mV of output offset put in at the input, THD at maximum gain is 2.21% at ss_hot and 2.27% at ff_hot (design review of the second cell's output stage, P3). An offset across R2 turns its cubic term into a second harmonic of about six times the third harmonic times the offset over the peak swing. The output offset has a sigma of 37 mV at tt on the CI's draw, and most of it comes from the two cells' current sources (Output offset sigma above 25 mV, above). With the output offset servos (below) the CI's draw gives 0.51% to 0.97% at tt, none over 1%, and 0.73% to 1.06% at ss_hot, one over 1% (thd bench, 20 samples, first cell extracted). The sample that missed at ss_hot carried 1.01% of third harmonic and 0.31% of second, so what was left was the third harmonic of the two R2 elements, whose overdrive floors moved with the gate lines and the first cell's common mode in mismatch. With the degenerated splitter copies and the stronger common-mode loop of the first cell (range at ff_hot, maximum-gain spread from the first cell's common-mode loop, below) the CI's draw gives 0.59% to 0.83% at tt, none over 1%, and a second draw at tt (seed 2) 0.58% to 0.83%. At ss_hot it gives 0.80% to 1.05%, 2 of 20 over 1%. The same circuit with an earlier placement of the first cell's fold-bias units, which drew every device of the cell again, gave 0.81% to 0.99% there, so the margin at ss_hot is not there: THD at maximum gain at ss_hot is 0.89% on nominal devices, and the floors' spread takes the worst samples over. thd_max_gain_mismatch_ss_hot stays in signoff/pending.

Output offset servos
    The output offset in mismatch came from about thirty current sources in each cell (output offset sigma above 25 mV, above), so each cell now has a slow servo (xschem/dc_servo.sch). A PMOS pair senses the cell's outputs, a mirror chain integrates its difference on 36 pF, and a degenerated PMOS pair returns a correcting current of up to 41 nA a side into the same outputs, which equal NMOS sinks balance in common mode. One servo around the whole chain, sensing the output and correcting at the first cell, held the output but left the first cell's output at minus the second cell's input offset, up to 12 mV in a sample. An offset across the first cell's R2 turns its cubic term into second harmonic, about 0.06% per mV, and in scratch runs with ideal servos at ss_hot only nulling both cells' outputs brought the second harmonic under 0.1%. The chain with both servos has its high-pass corner at 0.44 Hz (ss_hot and ss_cold) to 0.77 Hz (ff_hot), its gain at 10 Hz is within 0.07 dB of its gain at 1 kHz, and it settles from power-up within 1.7 s (servo bench at five corners). On the CI's draw the output offset at maximum gain is -1.7 mV to +7.2 mV at tt (sigma 2.0 mV), -0.4 mV to +8.4 mV at ss_hot and -0.5 mV to +8.0 mV at ff_hot, and on a second draw at tt (seed 2) -3.4 mV to +4.5 mV (sigma 2.1 mV), against -130 mV to +61 mV before (gain bench, 20 samples, first cell extracted). The servos' 16/4 sense gates load each cell's outputs: the first cell's own bandwidth at maximum gain fell from 785 kHz to 470 kHz at tt (cell1 bench), and the chain's at ss_hot from 49.6 kHz to 45.8 kHz (ac bench), 14.5% over its limit. An 8/4 sense pair would give back 1.8 kHz at ss_hot for about 0.3 mV more servo offset sigma (scratch runs) and was not taken.

Servo offset as large as the offset it removes
    The first servo divided its sense current by about 300 through small ratio mirrors (7/1 diodes against 0.5/10 and 1/20 copies) to keep the integrator current near 30 pA. In weak inversion every mirror's threshold mismatch refers to the input one for one, so the servo's own input offset had a sigma of 7.2 mV (a standalone scratch deck, 20 samples at tt), as large as the first cell's own output offset. The first servo held the first cell's output at that offset, the second cell multiplied it by about five, and in one sample the second servo ran out of range with 44 mV at the output. The sense pair is now 16/4, its loads 48/4, and every later mirror device a stack of long W=1 L=20 devices (three a side in the division, four in each mirror), with the division all in the first step. The servo's input offset fell to 1.7 mV sigma in the same scratch deck. Enlarging one group at a time from a first resize at 2.3 mV (a 12/4 pair, 8/4 loads, three 0.5/20 in series for the division, single 4/20 PMOS and 2/20 NMOS mirror devices) gave 2.1 mV with a 40/10 pair, 1.8 mV with 32/4 loads and three 2/20 in series, 1.9 mV with 16/20 PMOS mirror devices and 2.6 mV with 8/20 NMOS turn-round devices, each from 20 samples and so good to about 15%. No single group dominates, so every mirror became a long stack. Within their range the servos take the cells' own current-source offsets out of the budget: the output offset becomes the second servo's input offset, plus the first servo's input offset times the second cell's gain, which the second servo also removes, plus leakage at the integrator nodes. The budget of the current sources before the servos is in the entry on the output offset sigma above.

Junction leakage at the integrator node when hot
    A first resize used stacks of W=16 devices in the mirrors. At ff_hot their drain junctions leaked about 20 pA into the nodes that carry the integrator's 20 pA, and the output settled 7.9 mV off (servo bench, scratch copy). Narrow W=1 stacks keep the drains small, and the output now settles within 2.5 mV of zero at every corner with 1 mV of input offset (servo bench, 2.4 mV at ss_hot). The kit's pfet_01v8 card models no gate leakage, so the correcting pair's gate on the integrator node adds nothing in simulation. At 4 nm of oxide and about 0.4 V, its gate leakage is estimated to be far below the junction leakage.

Correcting tails short of their diode
    The correcting pair's tails copied a diode-connected MJD at about 1 V of source-drain voltage while they sat at 0.27 V, and at ss_cold they carried 37.5 nA against 41.2 nA in the sinks. The 3.7 nA a side of common-mode current lowered the first cell's output common mode, and its gain is steep in that current (10 nA a side moved it by 1.4 dB in a scratch run). A PMOS MJR of the correcting pair's size now holds MJD at the tails' own drain voltage, and the tails and sinks agree within 0.2 nA at ss_cold.

Servo tails out of saturation at 1.62 V cold
    The sense pair's and the correcting pair's n-wells sat on VDD, so body effect raised their threshold at ss_cold to about 1.2 V. The sense tail kept 0.195 V across its three devices, and with the integrator node at the top of its range the correcting tail MJTA had 1 mV of saturation margin. Both pairs and MJR now have their n-wells on their sources. MJTA's margin at ss_cold rose to 172 mV and the sense tail's current to 23.4 nA (scratch operating point, nominal devices).

Output offset under a full-scale signal
    At 400 mVpp out the second servo's sense pair limits, so the servo nulls the balance of the waveform rather than its mean. A scratch run at tt with C1 cut to one unit (1.8 pF, so that the loop settles within the run) moved the output offset from 0.67 mV to 1.56 mV and the first cell's output from 0.58 mV to 0.62 mV after 200 ms at 387 mVpp. The thd bench starts every run from the operating point and does not see this shift, which is about 1 mV and was left as it is.

Model 0.54 dB above the transistors with the servos
    The model bench takes the gate lines and each element's source potential from a transient in which VCTRL ramps over 12 ms, far quicker than the servos. At maximum gain the servos still held the correction of minimum gain, the output carried 21.8 mV of offset, and the bench took the second cell's R2 source from OUTP alone, so R2's gates were 10.9 mV low and the model read 0.54 dB high at tt. R2 is symmetric between the outputs, so its source potential is now their midpoint, and the model agrees within 0.06 dB at tt (model bench).

Range at ff_hot
    ff_hot is the corner with the least range (41.5 dB) and the least maximum gain (30.2 dB) on nominal devices, and in the CI's 20 samples the range falls to 39.2 dB, 2 of them under 40 dB (gain bench, first cell extracted). A scratch AC run that prints each cell's gain puts most of the loss in the first cell, which has 4.3 dB less range at ff_hot than at tt (20.7 dB to -12.8 dB at tt, 18.3 dB to -11.0 dB at ff_hot). The second cell has 1.0 dB less at maximum gain.

    The corners and crossings separate the causes (gain bench, nominal devices). Temperature takes the most: 48.0 dB at ss_cold against 43.8 dB at ss_hot. Fast devices take about 1.6 dB more (42.2 dB at ff, 1.62 V, 105 C) and low poly about 0.7 dB (42.2 dB at ff, 1.98 V, 105 C with high poly, against 41.5 dB at ff_hot). The supply takes none: the range at ff and 105 C is 42.2 dB at both 1.62 V and 1.98 V.

    When hot the first cell's floors rise (R1 at minimum gain from 0.124 V at ss_cold to 0.158 V at ss_hot, its R2 at maximum gain from 0.069 V to 0.090 V), which costs gain at both ends of the law. By the cell law the first cell's R2 floor gives about 1.9 dB of the first cell's 2.5 dB loss at maximum gain from tt to ff_hot, and its pair's 2/gm, 32% larger at ff_hot (model bench), about 0.4 dB. At a floor the line sits only a small offset above its replica (scratch operating points: vg1n at 0.9 V and vg2a at 1.5 V), and the replica carries 0.69 uA to 0.83 uA, nearly all of it the steered current of the other side. The offset is the line resistor times a small current. That current is the steered current left on the far side at the end of the control range (ML2A: 52 nA at ss_cold, 63 nA at ss_hot and 73 nA at ff_hot), itself the difference of a fold source and the splitter pair's current, less the smaller difference of a vbpr copy and a vbnr sink (ML2AO less MO2A, -15 nA to -3 nA). The offset grows from 28 mV at ss_cold to 42 mV at ss_hot and 46 mV at ff_hot for the first cell's R2 (29 mV, 37 mV and 40 mV for R1), which is about two thirds of that floor's rise. The replica's own overdrive gives the rest. The reference's PTAT step acts on the large offsets at the far ends of the lines, not on these residues.

    The floors also move with the supply. The split bench at ss_cold moved them by +38 mV (R1), +9 mV (the first cell's R2) and +55 mV (the second cell's R2) from 1.62 V to 1.98 V (``--at vdd=1.62,1.98``). The splitter's vbpr reference flows through the MRK mirror, whose drain is vbpr itself and follows VDD, so every vbpr copy carried about 3% more at 1.98 V, and the residual steered current rose by 30% to 37%. At ff and 105 C the second cell's R2 floor is 0.213 V at 1.62 V against 0.249 V at 1.98 V, yet the chain's maximum gain is only 0.3 dB higher at 1.62 V, so the second cell's gain when hot is not set mainly by its floor.

    Scratch steps on the split bench, none of them taken: ideal cascodes on MRK, MKUP and MKDN cut the floors' supply dependence by about two thirds but moved every current of the splitter, and its law at ff_hot went to 50.3 dB and -2.4 dB with 4.1 dB of linearity error. A reference with a four times larger density ratio in MRD and MRC (W=4 instead of 16), and so a larger PTAT step, with the reference resistor at 120 um a segment, kept the floors at tt within 6 mV and lowered them at ff_hot from 0.180 V, 0.104 V and 0.249 V to 0.163 V, 0.094 V and 0.220 V. But the second cell's R2 floor then fell from 0.246 V at ss_cold to 0.192 V at ss_hot, where THD at maximum gain (0.84%) would rise by about a fifth. Halving that line's replica width or shortening its resistor shifted its floor by about 50 mV at every corner without changing that fall. No chain bench was run on any of these copies.

    The residual also carried the NMOS copies' own errors. Every copy of vbnr works at a drain voltage that differs from its diode's and moves with the control and the corner, and when hot it carries more for it: at maximum control MTA carried 0.9% more than its diode MRN at ff_hot and 0.2% at ss_cold (scratch operating points of the split runs). Every NMOS copy of vbnr in the splitter now sits on its own 250 kohm high-poly resistor, about 0.1 V, which raises its output resistance about 2.5 times and cuts its threshold error by the same factor. The residual ML2A at maximum control went from 52.2 nA to 59.6 nA at ss_cold and from 73.4 nA to 69.4 nA at ff_hot, and the partner difference ML2AO less MO2A from -15.0 nA to -8.8 nA at ss_cold, so the line current at the first cell's R2 floor now spans 50.8 nA to 65.7 nA from ss_cold to ff_hot, against 37.2 nA to 70.8 nA before. At ff_hot the first cell's R1 floor went from 0.180 V to 0.172 V and its R2 floor from 0.104 V to 0.099 V, at ss_cold from 0.124 V to 0.131 V and from 0.070 V to 0.079 V (split bench, before the change to the first cell's common-mode loop below). The range at ff_hot rose from 41.5 dB to 42.8 dB, at ss_cold it fell from 48.0 dB to 45.6 dB.

    The first cell's output common mode had also sat 16.0 mV above vcm at ff_hot and 34.4 mV below it at sf_cold. That error lowers R2's floor when hot and raises it when cold, so it had been hiding part of the floors' rise. With the stronger common-mode loop below it is 10.8 mV at ff_hot and -9.0 mV at sf_cold, and the range at ff_hot is 42.5 dB on nominal devices. On the CI's draw the range at ff_hot is 40.8 dB to 43.8 dB in 20 samples, and 41.0 dB to 43.7 dB on a second draw (seed 2) (gain bench, first cell extracted), against 39.2 dB to 42.8 dB and 40.3 dB to 43.0 dB before. range_mismatch_ff_hot is met.

Maximum-gain spread from the first cell's common-mode loop
    With the gate lines resized the chain's maximum gain still had a sigma of 2.05 dB at tt on the CI's draw and 2.01 dB on a second draw, against a target of 1.5 dB. A budget with a 1 mV source in series with each gate (first cell extracted, tt, VCTRL = 1.5 V) gave 1.59 dB of the chain's sigma to the first cell and 1.11 dB to the splitter. Four devices gave almost all of the first cell's part, the one stacked pair of MBF (from vbn) and the one of MBD (the diode that makes vbpf), at 1.5 dB to 2.6 dB per mV each. Their error moves all ten folding sources against the tails, so the output branch gains or loses about 23 nA per mV a side. The common-mode loop returned only about 1 uS a side (10 nA put into each output moved its common mode by 9.9 mV), so the output common mode moved by 23 mV per mV, and with it the source of R2 and R2's overdrive at its floor. The same weak loop gave the common-mode errors of -34.4 mV at sf_cold and +16.0 mV at ff_hot. The fold bias is now four parallel stacks of each (1.7 uA more, 56.7 uW at tt), which halves that error, and the controlled sinks MS carry three eighths of the output branch instead of a quarter (W=1.5, the fixed sinks MK W=5), which raises the loop's return about 1.5 times, since a diode-loaded sense returns about I(MS)/(n UT). On the CI's draw the chain's maximum-gain sigma is now 1.26 dB at tt (1.15 dB at ss_hot, 1.05 dB at ff_hot) and 1.43 dB on a second draw at tt (seed 2), and the first cell's common-mode error is within 10.8 mV at every corner (gain and startup benches, first cell extracted). After the first cell's R2 was split into short devices, which sit about 9 mV lower in overdrive, the sigma is 1.26 dB on the CI's draw and 1.56 dB on the second draw, over the target of 1.5 dB there (with the second cell's sense-tail line as well). The maximum-gain rows in mismatch are met (29.3 dB worst, ff_hot, second draw), and no further step was taken.

First cell's common-mode loop at 30 deg with three quarters in its controlled sinks
    A first cut gave the controlled sinks three quarters of the output branch (W=3, fixed sinks W=2), which cut the maximum-gain sigma to 0.94 dB at tt, but the phase margin of the first cell's common-mode loop fell from 76 deg to 29 deg at ss_cold, with the crossover at 1.6 MHz. The larger gates of MS load cm_out, whose pole sits near 2 MHz. Shorter sinks (L=4) kept the margin, but against the L=8 diodes their ratio moved, and with the diodes at L=4 as well the stacked sinks still differed from the single diodes, so the output common mode sat 21 mV to 36 mV above vcm (scratch runs). Three eighths (W=1.5) keep 60.8 deg to 67.3 deg over the corners (cmloop bench).

Second cell's common mode at sf_cold
    With the first cell's output common mode now at vcm also at sf_cold (-9.0 mV against -34.4 mV before), the second cell's output common mode sits 26.3 mV low there, against 25 mV. The second cell's PMOS input pair at sf, 1.62 V and -40 C needs about 1.1 V of source-gate voltage, so its sources sit 0.12 V below the supply and its tails are in triode. Each millivolt on its input common mode then takes tail current, which the loop makes up at a common-mode error of about the same size: 30 nA put into the first cell's outputs moved the first cell's common mode by -8.8 mV and the second cell's by +8.8 mV (scratch transient at sf_cold). In a scratch copy with a low-threshold input pair (pfet_01v8_lvt, same size) the second cell's sources sat at 1.06 V and its common-mode error was +10.9 mV at sf_cold and 0.1 mV at ff_hot. Run through the gain, thd, noise, cmloop and startup benches of the sign-off at the five corners, the same copy lost the chain's gain (-18.2 dB at maximum control at tt, against 33.6 dB) and its THD and noise with it, so the pair cannot simply be swapped: the second cell's operating points would have to be set again around it, and its threshold mismatch is 10.9 mV um against 5.9 mV um. It was not taken.

    The tails now sit on a local line vbt, set by a replica that stands where the tails stand. One tail unit MTR (4/8, the tails' own geometry) feeds MRP, a copy of half an input device (20/1) with its gate at vcm and its n-well on its source, so MTR sees the tails' own source-drain voltage, in triode too at sf_cold. An NMOS mirror (MNS and MNR, 10/20, each under an 8/2 cascode at vcas) sets MTR's current to that of two sense-tail units on vbp (MPR, two 4/16), which run into MSR, a 64/1 copy of the sense devices with its gate at vcm, so that they stand at the sense tails' drain voltage. vbt settles where one tail unit carries two sense-tail units, at every corner, whatever its headroom. The second cell's common-mode error is now -3.1 mV, -0.7 mV, -3.4 mV, -0.6 mV and +9.7 mV at tt, ss_cold, ss_hot, ff_hot and sf_cold (scratch operating points, second cell alone), and the row cm_error, the larger of the two cells, is within 10.8 mV at every corner (sign-off run). What is left at sf_cold follows the first cell's common mode, -9.0 mV there, one for one, because MRP's gate sits at vcm and not at the second cell's real input common mode. The replica costs about 1.8 uW (58.5 uW at tt).

    Steps that were tried on the way and not kept: one MPR unit of 4/8 with a cascode at vbpc gave -9 mV at tt, because the L=16 sense tails carry 1.45% more at 0.54 V than at 0.216 V; an NMOS mirror without cascodes lost 2% at ss_cold, with MNS at 0.33 V against MNR at 0.66 V; L=32 devices are outside the kit's model bins; and MTR at 8/16 or MPR at 5/20 shifted the common mode by 30 mV to 60 mV, so every replica device keeps the exact geometry of the device it copies.

Second cell's common mode in mismatch (open)
    cm_error is judged on nominal devices, but on dies the second cell's common mode spreads. The figures in this paragraph are from the design before the sense tails had their own line (THD in mismatch at sf_cold, below). In 20-seed operating points of the startup deck (scratch runs of the design review of the tail replica, below), its error had a sigma of 12.4 mV at tt (-27.5 mV to +27.7 mV), 13.9 mV at ss_cold (-29.1 mV to +28.6 mV) and 13.4 mV at sf_cold (-17.6 mV to +29.6 mV), so a few samples pass 25 mV at each of these corners. With the tails on vbp it had been 9.6 mV at tt (-22.1 mV to +13.3 mV), but -39.8 mV to -1.9 mV at ss_cold and -47.8 mV to -14.2 mV at sf_cold, where the systematic error of the tails in triode came on top. A second scratch draw gave a sigma of 9.0 mV at tt, 10.9 mV at ss_cold and 11.9 mV at sf_cold, with 2 of 20 over 25 mV at sf_cold (mean +6.6 mV). A 1 mV source in series with each gate of the second cell, times the kit's threshold sigma, gives 9.5 mV at tt and 10.8 mV at sf_cold (scratch operating points from the startup bench's deck): the loop diode MCD 5.6 mV and 6.9 mV (13 mV to 16 mV of common mode per mV of its threshold, since six sinks copy it), MTR, the single replica unit that sets all four tails, 4.7 mV and 4.2 mV, each sense tail on the vcm side 2.3 mV to 2.6 mV, and the replica mirror MNS and MNR about 2 mV each. The common-mode loop returns little current per millivolt because its sense pairs are degenerated by 2.4 Mohm, which they need to stay linear over the swing (common-mode error of the second cell at twice the signal frequency, above). MTR as two units would halve the variance of its term for about 0.9 uW more (about 59.4 uW at tt), and a 2 by 2 series-parallel MTR moved the common mode by +8.9 mV to +18.8 mV, so neither was taken. Larger loop devices or a stronger sense at the same linear range were not tried. The spread stands in signoff/pending as cm_error_mismatch.

    With the sense-tail line vbs (design review of the sense-tail replica), 20-seed operating points on the same seeds give a sigma of 11.3 mV at tt (-22.8 mV to +14.6 mV), 14.4 mV at ss_cold (-25.2 mV to +21.6 mV) and 13.3 mV at sf_cold (mean +3.7 mV, -17.5 mV to +24.0 mV), against 8.5 mV, 11.5 mV and 12.7 mV (mean +10.7 mV, up to +29.5 mV) for the design just before it. The mean at sf_cold improved and the spread grew. The budget adds the two MST devices (3.8 mV each) and MNS2 (2.7 mV), because one small replica pair now sets all four sense tails, while MTR at 16/8 fell from 4.8 mV to 3.6 mV. MCD is still the largest term (5.5 mV). In a scratch copy with the sense tails and MST at 16/16, the same density, the spread fell to 8.4 mV, 10.7 mV and 10.0 mV (20.6 mV at worst), and the second cell's loop kept 69.3 deg at tt and 63.4 deg at sf_cold. It was not run through the benches and is not in the design.

Overdrive floors read from stale device copies
    The split bench reads each floor from a copy of one device of its element at the element's own gate line and source. Its copies had not followed the cells: the second cell's R2 was copied as 0.42/17 since that R2 became a chain of 0.84/3.3 devices, R1p as 1/3.5 since it became 1.25/3.5, and the first cell's R2 as 0.84/12 after it became four 0.84/3 in series a half. The kit's threshold changes between length bins, so the short devices sit lower in overdrive at the same line. With copies of the drawn devices the floors at tt read 0.076 V for the first cell's R2 (0.085 V with the old copy), 0.205 V for the second cell's R2 (0.234 V) and 0.127 V for R1p (0.138 V), and over the five corners 0.061 V to 0.094 V, 0.176 V to 0.212 V and 0.112 V to 0.141 V (split bench). The first cell's R2 split raised the chain's maximum gain by 1.7 dB at tt (35.3 dB against 33.6 dB) and its range by 1.4 dB (48.0 dB against 46.7 dB) through this lower overdrive, and THD at maximum gain fell all the same (THD at maximum gain above 1% when hot, attempt 7, above). r2a_floor and r2b_floor now miss at every corner and stay in signoff/pending with these figures. r1p_floor is met (0.112 V at ss_cold against 0.10).

THD in mismatch at sf_cold (open)
    THD at maximum gain was 0.57% at sf_cold on nominal devices, but in the CI's 20 samples at sf_cold it is 0.27% to 1.30%, 6 of them over 1% (``signoff sim signoff/frictiongain.toml thd --corner sf_cold --samples 20``, first cell extracted, outside CI). A harmonic split of each cell (phasors at the first cell's output and at the chain output, scratch copies of the thd bench) shows why. At sf_cold the second cell's own third harmonic is 0.77% and expansive, and the first cell's 0.21% of compressive third harmonic cancels part of it. In the samples that miss, the second cell's own term is 1.2% to 1.3%. Scratch copies then moved one thing at a time at sf_cold, maximum gain:

    - 50 mV more supply on the second cell's input tails and their replica: 0.76%, so the tails are not the cause.
    - R2's gate lines 13 mV lower or higher: 0.79% and 0.73%, so R2's static overdrive is not the cause.
    - The common-mode sense reference 13 mV lower or higher, which moved the output common mode from 0.413 V to 0.393 V and 0.435 V: 0.30% and 1.48%, with the output common mode carrying 1.8 mV and 5.1 mV at 2 kHz against 3.2 mV.
    - 50 mV more headroom on the four sense tails at the same gate-source voltage: the 2 kHz ripple fell to 0.07 mV and the second cell's term became 0.29% compressive.

    So the cause is common-mode ripple at twice the signal frequency. It moves R2's overdrive, which is referred to the output common mode, about 0.37% of expansive third harmonic per mV of ripple. At sf_cold the sense tails sit at the edge of saturation (their pairs' sources are about 1.1 V above the outputs), and the tail on the high output leaves it at the peaks, the more so as the output common mode sits higher. In mismatch the second cell's output common mode spreads by about 13 mV (second cell's common mode in mismatch, above), and the samples with a high common mode miss. Giving the sense tails headroom alone is not a fix: at VCTRL = 1.2 V the same scratch copy raised THD at sf_cold from 0.43% to 1.12%, with 3.4 mV of ripple against 0.3 mV. At that control a second source of 2 kHz ripple is larger, and on nominal devices the two cancel. It was not separated. The second cell's input swings about twice as far there as at maximum gain, so the even-order common-mode current of its input pair is the likely one. THD at VCTRL = 1.2 V at sf_cold therefore also rests on a cancellation. Both need the second cell's common-mode loop to return more current at 2 kHz, which its phase margin limits today (second cell's common-mode loop at 18 deg of phase margin, above), or R2's gate lines referred to the output common mode. Four attempts in scratch copies of the thd bench, none kept, before the fix below:

    1. Input tails and their replica unit four times wider (W=16, L=8), for a lower saturation voltage: no change at maximum gain at sf_cold (0.75% of the second cell's own expansive term).
    2. Low-threshold sense pairs and MSR (pfet_01v8_lvt, same sizes): at sf_cold the ripple at maximum gain fell to 0.8 mV, but at VCTRL = 1.2 V the input tails' ripple was left alone (3.9 mV, 1.24% THD). With the input tails at W=32 as well, both cells became compressive at sf_cold, 0.70% at maximum gain and 0.46% at VCTRL = 1.2 V. But at tt, ss_hot and ff_hot the low-threshold pairs' sources sit too close to their drains, and the loop lost the output common mode (0.37 V, 0.30 V and 0.26 V, with 15 mV to 160 mV of 2 kHz ripple).
    3. A low-threshold input pair, with MRP and the splitter's replica of the pair: the sources fall by about 0.3 V, and R1p's gate line would have to sit below ground, so the gain collapsed at tt and sf_cold.
    4. Input tails and MTR at W=16 L=8, and the four sense tails at W=8 L=8 on vbt, at the same low density: the 2 kHz ripple at maximum gain fell to 0.03 mV to 0.6 mV at the five corners, but each sense tail at its own drain voltage (0.54 V at tt) carried 5.6% more than half of MTR at 0.47 V, and the output common mode sat 35 mV to 50 mV low at every corner. THD at VCTRL = 1.2 V then rose to 1.05% at ss_hot and 1.10% at ff_hot.

    With ideal sources that give both the sense tails and the input tails 50 mV more headroom at sf_cold, THD is 0.48% at maximum gain and 0.48% at VCTRL = 1.2 V with both cells compressive, which is the target for the next design step: headroom for both tails at sf_cold without losing it at the hot corners. Attempt 4 shows that low-density sense tails need a replica of their own, held at their own drain voltage, because the loop's common mode moves by about 8 mV per percent of sense-tail current.

    The fix does that. The four sense tails are 8/8 on a local line vbs, where each carries 0.25 uA at about half the saturation voltage of a 4/16 unit (0.077 V against 0.140 V at sf_cold). vbs is set by MST, two 8/8 on MSR2, a copy of MSR with its gate at vcm, so that MST's drain sits where the sense tails' drains sit, and MNS2, under a cascode at vcas, sinks the current of MPR into vbs. The input tails and MTR are 16/8. THD at maximum gain at sf_cold is now 0.30% and at VCTRL = 1.2 V 0.30% (sign-off run), and in the CI's 20 samples at sf_cold 0.15% to 0.60% (``signoff sim signoff/frictiongain.toml thd --corner sf_cold --samples 20``). Over the five corners THD at maximum gain is 0.50%, 0.57%, 0.68%, 0.67% and 0.30% (tt, ss_cold, ss_hot, ff_hot, sf_cold) and at VCTRL = 1.2 V 0.43%, 0.23%, 0.64%, 0.78% and 0.30%. In a harmonic split of each cell (design review of the sense-tail replica) both cells are compressive at every corner and both controls on nominal devices. The new branch costs about 0.9 uW (59.4 uW at tt).

    The fix is not complete. On nominal devices at sf_cold the sense tail on the high output keeps only 2 mV to 5 mV above its saturation voltage at the output's peak, and it leaves saturation when the output common mode sits 25 mV high (a scratch sample) or with 50 mV of output offset. The second cell's own third harmonic is then expansive again (+0.35% against -0.32% of the first cell's in that sample) and the chain's THD rests partly on cancellation, though it stays at 0.40% to 0.52% in those cases. The row thd_max_gain_mismatch_sf_cold stays in signoff/pending until the sense pairs have headroom by design at sf_cold. No row of the specification runs mismatch at sf_cold.

THD at VCTRL = 1.2 V at ff, 1.62 V, 105 C (open)
    The crossings run gives 1.04% of THD at 400 mVpp and VCTRL = 1.2 V at ff, 1.62 V and 105 C, and 0.95% at sf, 1.62 V and 105 C. At the ff_hot corner (1.98 V) it is 0.78%. A harmonic split there (scratch copy of the thd bench) puts 0.71% of compressive third harmonic in the second cell and 0.04% in the first. Which devices of the second cell give it when hot at that control was not separated. It stands in signoff/pending as crossing_thd.

Supply power at maximum gain
    The power bench held VCTRL at 1.2 V, where the chain drew 59.40 uW at tt. Every block but the splitter draws a fixed current, and in the splitter every PMOS copy of the steered current drawn from VDD has a twin that falls as it rises, except MW1P, the copy that fed the wide master MWD of the vg1p sink. The splitter drew 13.69 uA at VCTRL = 0.9 V and 14.40 uA at 1.5 V, so the chain drew 58.77 uW, 59.40 uW and 60.03 uW at 0.9 V, 1.2 V and 1.5 V. The power bench now runs all three controls and its row takes the largest. Attempts that were not kept:

    1. MDB and MKUP as wide devices in weak inversion (W=20 L=8), so that ML1P copies MDB directly and MW1P and MWD go. The splitter's current became flat (58.67 uW at every control at tt, power bench). But in the kit's models a weak-inversion mirror's copy rises about 6% per volt of drain voltage, at L=8 and at L=20 alike, against 2.8% for the W=5 L=20 unit, and MKUP's drain at pup sits 0.4 V to 0.6 V above MDB's. Every pup copy then carried about 1.5% more at ff_hot, the lines moved by up to 10.5 mV at maximum gain, and the range at ff_hot fell from 43.4 dB to 42.7 dB on nominal devices (gain bench). In 20 samples at ff_hot its worst was 40.8 dB, on a draw that the two removed devices shift, so not the CI's draw of the design before.
    2. ML1P as a direct W=5 L=20 copy of MDB as it stands. At an inversion level near 7 it leaves saturation above vg1p's 0.1 V, and vg1p at maximum gain rose by 20 mV to 34 mV (scratch operating points at the five corners).
    3. MW1P as a quarter of MQUP (W=2.5 against W=10, with MWD at W=5 and ML1P at W=20), and then as four units in series. The width terms of the kit's threshold moved the first ratio far from a quarter (vg1p 58 mV to 99 mV low), and the series stack carried up to a fifth less than a quarter when cold (vg1p up to 20 mV high), both from scratch operating points.

    The fix halves MW1P's share with unit devices only. MQUP is two units, and so are the pup copies ML1N, ML2AC and ML2BC, so MW1P, one unit, carries half the steered current into MWD, and ML1P is two MWD units. The splitter now draws 13.66 uA at VCTRL = 0.9 V and 14.02 uA at 1.5 V, and the chain at tt 58.70 uW, 59.02 uW and 59.34 uW (power bench). ML1N, at half the density, also carries more where it sits in triode: at maximum gain it has only 154 mV of VDD less vg1n at ss_cold (line_headroom), and vg1n rose there by 9 mV to 14 mV at ss_cold, ss_hot and sf_cold. The gain at maximum control rose by 0.2 dB to 0.3 dB at ss_cold and ss_hot, and the deviation from the dB-linear fit at ss_cold went from 1.00 dB to 1.04 dB. In a scratch copy of the design before the fix with five idle devices added to the splitter, so that ngspice draws the cells' mismatch in the same sequence, the second cell's common mode in 20 samples at tt, ss_cold and sf_cold came out the same as with the fix to 0.01 mV.
