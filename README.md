# frictiongain

frictiongain is a microwatt variable-gain amplifier for the vibration channel of a condition-monitoring chip, in SKY130 with nfet_01v8 and pfet_01v8 devices and the kit's poly resistors. One control pin, VCTRL, sets the gain over more than 40 dB in dB-linear fashion. Two folded-cascode gain cells are cascaded, each with triode-MOS degeneration R1 and a triode-MOS load R2 driven by opposite control voltages, so that each cell follows gain = 2R2/(R1 + 2/gm). A control splitter turns VCTRL into the gate lines, and a bias generator runs everything from a 1 uA bench current. A slow servo around each cell nulls that cell's output offset, so the chain is a high-pass with its corner under 1 Hz.

```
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
           senses and corrects o1     senses and corrects OUTP/OUTN
```

Each NMOS triode element is a main device and a partner device whose gate sits about 0.26 V lower (about 0.53 V lower for the second cell's R2, so that its partner is off at maximum gain), which stretches the conductance range without more overdrive. The PMOS R1p has no partner. Every gate line is centred on a replica of its device and driven by a mirrored copy of the steered current into a poly resistor, with all splitter currents referred to a poly resistor so that each line's offset is a resistor ratio. A Python model of the gain law (scripts/gainlaw.py) takes its parameters from block simulations at each corner and agrees with the transistors within 0.18 dB. The [datasheet](doc/datasheet.rst) gives the ports, the gain law, the model and the curves, and xschem/frictiongain.sym places the amplifier in a schematic of your own.

## Results

Figures come from `signoff run signoff/frictiongain.toml` on this state of the project. The first cell, vga_cell_n, is simulated from its extracted layout (capacitance only). bias_gen, ctrl_split, dc_servo and vga_cell_p are simulated from their schematics with estimated wire loads. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C), ss_hot (ss, 1.62 V, 105 C), ff_hot (ff, 1.98 V, 105 C) and sf_cold (sf, 1.62 V, -40 C). Mismatch runs 20 fixed-seed samples at tt, and at ss_hot or ff_hot for the rows marked so. A figure that misses its limit is marked and stands in signoff/pending. Every figure is from transistors with the first cell extracted, except the model's row.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| Gain at maximum control | at least 26 dB | 35.4 dB | 31.6 dB (ff_hot) |
| The same in mismatch, 20 samples | at least 26 dB | worst sample 33.0 dB (sigma 1.30 dB) | worst sample 32.6 dB at ss_hot, 29.7 dB at ff_hot |
| Gain range | at least 40 dB | 47.9 dB | 43.3 dB (ff_hot) |
| The same in mismatch, 20 samples | at least 40 dB | worst sample 46.3 dB | worst sample 43.3 dB at ss_hot, 42.1 dB at ff_hot |
| Gain range, stretch | 50 dB, not binding | 47.9 dB | 43.3 dB (ff_hot), missed |
| Deviation from the dB-linear fit, 36 dB window | at most 1.5 dB | 0.59 dB | 1.04 dB (ss_cold) |
| The same in mismatch, 20 samples at tt | at most 1.5 dB | worst sample 0.65 dB | |
| -3 dB bandwidth at maximum gain | at least 40 kHz | 68.7 kHz | 45.5 kHz (ss_hot) |
| THD, 400 mVpp out, maximum gain | at most 1% | 0.49% | 0.68% (ss_hot) |
| The same at 0.85 V and 0.95 V input common mode | at most 1% | 0.51% | 0.68% (ss_hot, 0.95 V) |
| The same in mismatch, 20 samples | at most 1% | 0.31% to 0.68%, none over | 0.54% to 0.87% at ss_hot, none over; 0.12% to 0.60% at sf_cold (outside CI) |
| Output level at which THD is judged | 392 mVpp to 408 mVpp | 400.0 mVpp | 399.98 mVpp to 400.00 mVpp at every corner and sample |
| THD, 400 mVpp out, VCTRL = 1.2 V (the project's own row) | at most 1% | 0.43% | 0.79% (ff_hot) |
| THD, 200 mVpp in, minimum gain | at most 1% | 0.48% | 0.81% (sf_cold) |
| The same at 0.85 V and 0.95 V input common mode | at most 1% | 0.53% | 0.89% (ss_cold, 0.95 V) |
| Input noise, 10 Hz to 20 kHz, maximum gain | at most 50 uVrms | 20.5 uVrms | 32.8 uVrms (ss_hot) |
| Output offset at maximum gain, 20 samples | within +/-100 mV | -3.1 mV to +4.2 mV (sigma 2.1 mV) | -1.2 mV to +6.1 mV at ss_hot, -1.8 mV to +5.8 mV at ff_hot |
| Servo high-pass corner, maximum gain (the project's own row) | at most 1 Hz | 0.58 Hz | 0.83 Hz (ff_hot) |
| Gain at 10 Hz against 1 kHz (the project's own row) | at most 0.5 dB under | 0.05 dB over | 0.04 dB over (sf_cold) |
| Servo settling from power-up to within 5 mV (the project's own row) | at most 2 s | 1.14 s | 1.73 s (ss_cold) |
| Phase margin, first cell's common-mode loop, worst of VCTRL = 0.9 V, 1.2 V and 1.5 V | at least 50 deg | 57.4 deg | 54.5 deg (ss_cold, 1.5 V) |
| Phase margin, second cell's common-mode loop, the same | at least 50 deg | 69.4 deg | 65.1 deg (ff_hot) |
| Start-up to both common modes within 20 mV of their final values | at most 1000 us | 60.8 us | 64.7 us (ss_hot) |
| Steady output common-mode error of either cell against vcm | at most 25 mV | 6.4 mV | 10.8 mV (ff_hot, first cell); in 20 samples of the startup bench (outside CI) the second cell's reaches -26.8 mV at ss_cold and +28.6 mV at sf_cold, in signoff/pending |
| Supply power, idle, largest of VCTRL = 0.9 V, 1.2 V and 1.5 V | at most 60 uW | 59.3 uW (at 1.5 V) | tt only |
| Transient gain span, control ramped | at least 40 dB | 47.8 dB | 43.2 dB (ff_hot) |
| Model against transistors, gain versus control | at most 1 dB | 0.10 dB | 0.18 dB (ss_cold) |

An output offset servo around each cell (xschem/dc_servo.sch) nulls that cell's output offset: a PMOS pair senses the outputs, long mirror stacks integrate the difference on 36 pF, and a degenerated pair returns up to 41 nA a side, balanced in common mode by equal sinks. The first cell's fold bias is four parallel stacks, and its common-mode loop trims three eighths of the output branch, which holds its output common mode, R2's source, within 11 mV of vcm at every corner. Every NMOS copy of the splitter's local reference stands on 0.1 V of poly degeneration, which takes out most of the splitter's part in the triode floors' rise when hot. The second cell's input tails take their gate from a replica of one tail unit that stands at the tails' own headroom, so they carry their current also at sf_cold, and its common-mode sense tails have a replica line of their own at low current density, so that they stay near saturation there. Its output common mode is within 9 mV of vcm at every corner (it was 26.3 mV off at sf_cold, which held its common-mode sense off balance and raised THD at VCTRL = 1.2 V to 1.37% there). Each R2 element of both cells is a chain of short devices in series, which lowers its third harmonic in the kit's models (silicon may show less of it, doc/failures.rst). THD at maximum gain is 0.68% at the worst corner, at most 0.87% in every one of the CI's 20 samples at tt and ss_hot, and 0.12% to 0.60% in 20 samples at sf_cold (outside CI), where it went over 1% in 6 samples while the sense tails sat on vbp (doc/failures.rst). A second draw (`signoff sim signoff/frictiongain.toml thd --corner tt --samples 20 --seed 2`, and the same for gain at tt and ff_hot, outside CI) gives THD at maximum gain of 0.38% to 0.73% at tt, an output offset of -4.7 mV to +4.5 mV (sigma 2.9 mV), a range of at least 45.4 dB at tt and 41.6 dB at ff_hot, and a maximum-gain sigma of 1.30 dB at tt. On a die the second cell's output common mode spreads more than on nominal devices: in 20 samples of the startup bench (`signoff sim signoff/frictiongain.toml startup --corner tt,ss_cold,sf_cold --samples 20`, outside CI) its sigma is 12 mV to 15 mV, and it reaches -26.8 mV at ss_cold and +28.6 mV at sf_cold. At sf_cold the sense tail on the high output still leaves saturation at the output's peaks when that common mode sits high, and there the second cell's own third harmonic turns expansive and cancels part of the first cell's. Both stand in signoff/pending, because no row of the specification covers them in mismatch. Supply power at tt is 58.7 uW at VCTRL = 0.9 V and 59.3 uW at 1.5 V against 60 uW (power bench of the sign-off run). The splitter's current rises towards maximum gain by half the steered current, which the vg1p line's sink draws from VDD, and VREF's own 0.8 uA into the vcm divider is not counted.

The first cell is drawn in Magic (layout/vga_cell_n.tcl) and takes 234.5 um by 115.6 um (27,119 um2). `signoff run signoff/vga_cell_n.toml` ends in `SIGNOFF PASS`: zero DRC errors in KLayout's and Magic's decks, an LVS match of its 98 devices, and the first cell's own bandwidth at maximum gain, loaded by the second cell and its own offset servo and driven by the real bias generator and splitter, of 385 kHz at tt, 356 kHz at ss_cold and 406 kHz at ff_hot (at least 160 kHz) from its extracted netlist.

![First gain cell layout](doc/img/vga_cell_n_layout.png)

## Release status

`signoff run signoff/frictiongain.toml --release` was not run on this state of the project. Every row in signoff/pending stands against a release: the overdrive floors r1_floor, r2a_floor and r2b_floor, the second cell's common-mode spread in mismatch, THD at maximum gain in mismatch at sf_cold, which is met in 20 samples but partly by cancellation, and the crossing rows. A row is taken as out of reach only through the locked limits, which the project does not change. `signoff run signoff/vga_cell_n.toml` on this state ends with `SIGNOFF PASS vga_cell_n: 6 passed; not applicable: lef, rebuilt, goals`.

## Using it

You need the tools this project runs on: ngspice, xschem, Magic, Netgen, KLayout, the sky130A kit under `$PDK_ROOT` (default /opt/pdk), Python 3 with pip (each make target installs the Python packages that it imports, such as numpy and matplotlib, when they are missing), and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff` is signed off; `SIGNOFF OPEN` means every failing item stands in signoff/pending.

Run the whole chain at the typical corner, one bench after another:

    make typical

Its last line names each bench with a missed row and each bench whose run failed (a simulation error, a crash or a figure that could not be read), for example `typical: missed rows in split; failed runs in none`. It exits non-zero for a failed run or for a missed row that does not stand in signoff/pending.

Run the tests of the project's own code:

    make test

`make signoff` runs `signoff run` on every configuration in signoff/ at every corner, with the mismatch samples and the planted faults. `make plots` sweeps THD against output level at tt and ss_hot and against gain at 400 mVpp at tt, ff_hot and sf_cold, and redraws the datasheet plots from those sweeps and the last sign-off run (build/signoff/frictiongain). `make model-records` runs the model at a 1 mV control step at every corner and crossing and in 200 mismatch samples at tt, and writes [doc/model_records.rst](doc/model_records.rst). `make layout` draws the first gain cell into build/layout, and `make layout-plot` redraws its picture.

`make crossings` runs the gain, ac, thd, noise, cmloop, startup and split benches at the crossings of process, supply, temperature and poly that the sign-off corners leave out, and writes the results to [doc/crossings.rst](doc/crossings.rst). Its configuration is kept in crossings/, outside signoff/, so CI does not run it. Set `JOBS` to the number of cores it may use (all of them by default). doc/crossings.rst, doc/model_records.rst and the plots were regenerated on this state of the project.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | the five leaf schematics (bias_gen, ctrl_split, dc_servo, vga_cell_n, vga_cell_p) and the top-level symbol |
| layout/vga_cell_n.tcl | the Magic script that draws the first gain cell |
| spice/frictiongain.spice | the top level in SPICE, with wire loads between blocks |
| benches/ | ngspice testbenches, one per figure group |
| scripts/ | the gain-law model and its bench, the gain-law fit, the datasheet plots, the typical-run summary, the crossings table and the model records |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| crossings/ | the configuration of the runs outside CI: the crossings, the model records and the THD level sweep |
| tests/ | tests of the project's own code, their cases and the planted faults |
| doc/ | datasheet, design review, design failures and the crossings table |
