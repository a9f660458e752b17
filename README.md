# frictiongain

frictiongain is a microwatt variable-gain amplifier for the vibration channel of a condition-monitoring chip, in SKY130 with nfet_01v8 and pfet_01v8 devices and the kit's poly resistors. One control pin, VCTRL, sets the gain over more than 40 dB in dB-linear fashion. Two folded-cascode gain cells are cascaded, each with triode-MOS degeneration R1 and a triode-MOS load R2 driven by opposite control voltages, so that each cell follows gain = 2R2/(R1 + 2/gm). A control splitter turns VCTRL into the gate lines, and a bias generator runs everything from a 1 uA bench current.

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
          own CMFB         o1n  +-------------+
                                  own CMFB
```

Each triode element is a main device and a partner device whose gate sits 0.3 V lower (0.3 V higher for the PMOS R1p), which stretches the conductance range without more overdrive. Every gate line is centred on a replica of its device and driven by a mirrored copy of the steered current into a poly resistor, with all splitter currents referred to a poly resistor so that each line's offset is a resistor ratio. The [datasheet](doc/datasheet.rst) gives the ports, the gain law and the curves.

## Results

Figures come from `signoff run signoff/frictiongain.toml`, simulated on the schematic netlists with estimated wire loads (no layout is drawn yet). The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C), ss_hot (ss, 1.62 V, 105 C) and ff_hot (ff, 1.98 V, 105 C). A figure that misses its limit is marked and stands in signoff/pending.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| Gain at maximum control | at least 26 dB | 32.2 dB | 29.6 dB (ff_hot) |
| Gain range | at least 40 dB | 46.6 dB | 41.2 dB (ff_hot) |
| Gain range, stretch | 50 dB, not binding | 46.6 dB | 41.2 dB (ff_hot), missed |
| Deviation from the dB-linear fit, 36 dB window | at most 1.5 dB | 0.71 dB | 1.17 dB (ss_cold) |
| The same in mismatch, 20 samples at tt | at most 1.5 dB | worst sample 1.32 dB | |
| -3 dB bandwidth at maximum gain | at least 40 kHz | 69.0 kHz | 43.5 kHz (ss_hot) |
| THD, 400 mVpp out, maximum gain | at most 1% | 0.97% | 1.54% (ss_hot), missed |
| THD, 200 mVpp in, minimum gain | at most 1% | 0.46% | 0.85% (ss_cold) |
| Input noise, 10 Hz to 20 kHz, maximum gain | at most 50 uVrms | 42.1 uVrms | 70.8 uVrms (ss_hot), missed |
| Phase margin, first cell's common-mode loop | at least 50 deg | 74.4 deg | 69.1 deg (ss_cold) |
| Phase margin, second cell's common-mode loop | at least 50 deg | 81.4 deg | 81.3 deg (ss_hot) |
| Start-up to both common modes within 20 mV | at most 1000 us | 18.7 us | 19.5 us (ss_hot) |
| Supply power, idle | at most 60 uW | 46.0 uW | tt only |
| Transient gain span, control ramped | at least 40 dB | 46.4 dB | 41.0 dB (ff_hot) |
| Model against transistors | at most 1 dB | not built yet | |

The output offset at maximum gain, printed by the gain bench for each mismatch sample, spans -375 mV to +130 mV over the 20 samples at tt.

## Using it

You need the tools this project runs on: ngspice, xschem, the sky130A kit under `$PDK_ROOT` (default /opt/pdk), Python 3 with numpy, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff` is signed off; `SIGNOFF OPEN` means every failing item stands in signoff/pending.

Run the whole chain at the typical corner, one bench after another:

    make typical

Run the tests of the project's own code:

    make test

`make signoff` runs `signoff run` on every configuration in signoff/ at every corner, with the mismatch samples and the planted faults. `make plots` redraws the datasheet plots from the last sign-off run.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | the four leaf schematics: bias_gen, ctrl_split, vga_cell_n, vga_cell_p |
| spice/frictiongain.spice | the top level in SPICE, with wire loads between blocks |
| benches/ | ngspice testbenches, one per figure group |
| scripts/ | the gain-law fit and the datasheet plots |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the project's own code, their cases and the planted faults |
| tools/draw_leaf.py | the drafting tool that drew the first cut of each leaf from a SPICE sketch |
| doc/ | datasheet, design review and design failures |
