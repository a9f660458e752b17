#!/usr/bin/env python3
# frictiongain model bench: block simulations, the gain-law model, and the chain beside it

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gainlaw

EXIT_FAILED = 1

# Control sweep of the gain bench
VCTRL_START = 0.9
VCTRL_STOP = 1.5
VCTRL_STEP = 0.01

# Control ramp of the block simulation: settle, then ramp at a fixed rate
RAMP_V_PER_S = 50.0
RAMP_SETTLE_S = 200e-6
RAMP_STEP_S = 10e-6

# Bench source resistance on each input, as in every chain bench
SOURCE_OHMS = 1e3

# Gate sweep for the triode laws, about each element's own source
LAW_SWEEP = (-0.3, 1.7, 0.005)
LAW_MARGIN_V = 0.03

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

# Stimulus shared by every deck that holds the chain, as in the gain bench
STIMULUS = """
vdd vdd 0 {vdd}
vref vref 0 1.2
vctrl vctrl 0 1.2
vicm icm 0 0.9
vdiff diff 0 0 ac 1
einp inp_s icm diff 0 0.5
einn inn_s icm diff 0 -0.5
rinp inp_s inp 1k
rinn inn_s inn 1k
ibias ib 0 1u
xdut vdd 0 inp inn outp outn vctrl vref ib frictiongain
cload_p outp 0 2p
cload_n outn 0 2p
"""

CORE = "xdut.xcore"

# Nodes that the later decks take their bias from
PROBE_NODES = {
    "vg1n": f"{CORE}.vg1n", "vg1nx": f"{CORE}.vg1nx", "vg2a": f"{CORE}.vg2a",
    "vg2ax": f"{CORE}.vg2ax", "vg2b": f"{CORE}.vg2b", "vg2bx": f"{CORE}.vg2bx",
    "vg1p": f"{CORE}.vg1p",
    "s_r1": f"{CORE}.r1cm", "s_r2a": f"{CORE}.xcell1.r2m", "s_r1p": f"{CORE}.xcell2.r1m",
    "vcm": f"{CORE}.vcm",
    "vbn": f"{CORE}.vbn", "vbp": f"{CORE}.vbp", "vbpf": f"{CORE}.xcell1.vbpf",
    "vbt": f"{CORE}.xcell2.vbt",
    "cm1": "xdut.cm1", "cm2": "xdut.cm2",
    "vbpc1": f"{CORE}.xcell1.vbpc1", "vcas": f"{CORE}.xcell2.vcas", "vbpc": f"{CORE}.vbpc",
    "n_sa": f"{CORE}.xcell1.sa", "n_fa": f"{CORE}.xcell1.fa", "n_outn": f"{CORE}.o1n",
    "p_in": f"{CORE}.o1p", "p_sa": f"{CORE}.xcell2.sa", "p_fa": f"{CORE}.xcell2.fa",
    "p_pa": f"{CORE}.xcell2.pa", "p_outn": "outn",
}

# The same as ngspice expressions, with the second cell's R2 source at the outputs' midpoint
# R2 is symmetric between the outputs. The ramp is far quicker than the offset servos, which
# leave tens of mV of output offset at maximum gain during it, so one output alone would
# misplace R2's gates.
PROBES = {name: f"v({node})" for name, node in PROBE_NODES.items()}
PROBES["s_r2b"] = "(v(outp) + v(outn))/2"


def note(message):
    print(message, file=sys.stderr, flush=True)


class BenchError(Exception):
    pass


# Devices as drawn

def mos(name, drain, gate, source, body, kind, width, length):
    model = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}[kind]
    area, perimeter = 0.29 * width, 2 * (width + 0.29)
    return (f"x{name} {drain} {gate} {source} {body} {model} w={width:g} l={length:g} nf=1 "
            f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g} "
            f"nrd={0.29 / width:.6g} nrs={0.29 / width:.6g} sa=0 sb=0 sd=0")


def stack(name, drain, gate, source, body, kind, width, length, count):
    """A unit of series devices, as the current sources are drawn."""
    lines, lower = [], source
    for index in range(count):
        upper = drain if index == count - 1 else f"{name}_{index}"
        lines.append(mos(f"{name}{index}", upper, gate, lower, body, kind, width, length))
        lower = upper
    return lines


# Triode elements: kind, width, length, body (a probe name, "source" or "0")
ELEMENTS = {
    "r1": ("n", 1.0, 10.0, "0"),
    "r2a": ("n", 0.84, 3.0, "vcm"),
    "r1p": ("p", 1.25, 3.5, "source"),
    "r2b": ("n", 0.84, 3.3, "vcm"),
}

# Units of one side at maximum gain: cell, group, kind, width, length, devices in series,
# units on the side, drain, gate, source and body probes. The groups are the pair, the
# tails, the folding devices at the fold node, the devices at the output, the load under
# its own cascode, and the cascodes themselves, which count only in the output resistance.
UNITS = [
    ("1", "pair", "n", 64.0, 4.0, 1, 2, "n_fa", "inp", "n_sa", "0"),
    ("1", "tail", "n", 8.0, 16.0, 2, 4, "n_sa", "vbn", "0", "0"),
    ("1", "fold", "p", 8.0, 20.0, 2, 5, "n_fa", "vbpf", "vdd", "vdd"),
    ("1", "out", "n", 5.0, 16.0, 2, 1, "n_outn", "vbn", "0", "0"),
    ("1", "out", "n", 1.5, 8.0, 2, 1, "n_outn", "cm1", "0", "0"),
    ("1", "cascode", "p", 4.0, 1.0, 1, 1, "n_outn", "vbpc1", "n_fa", "vdd"),
    ("2", "pair", "p", 40.0, 1.0, 1, 1, "p_fa", "p_in", "p_sa", "p_sa"),
    ("2", "tail", "p", 16.0, 8.0, 1, 2, "p_sa", "vbt", "vdd", "vdd"),
    ("2", "fold", "n", 8.0, 8.0, 1, 3, "p_fa", "cm2", "0", "0"),
    ("2", "load", "p", 4.0, 8.0, 1, 1, "p_pa", "vbp", "vdd", "vdd"),
    ("2", "cascode", "n", 8.0, 2.0, 1, 1, "p_outn", "vcas", "p_fa", "0"),
    ("2", "load_cascode", "p", 4.0, 1.0, 1, 1, "p_outn", "vbpc", "p_pa", "vdd"),
]
NOISY = ("pair", "tail", "fold", "out", "load")

# Steps of 1 mV each way at each terminal of the units, for central differences
UNIT_STEPS = {f"{terminal}_{way}": (terminal, value) for terminal in ("dg", "ds", "dd")
              for way, value in (("up", "1m"), ("down", "-1m"))}


# Running ngspice

def run_deck(folder, name, text, outputs):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    note(f"model: simulating {deck.name}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True)
    (folder / f"{name}.out").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE)
              and "no error" not in line.lower()]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"ngspice exited {result.returncode}"
        raise BenchError(f"{deck.name}: {detail} (see {name}.out)")
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"{deck.name}: ngspice wrote no {output} (see {name}.out)")
    return result.stdout


def read_table(path, names):
    """Read a wrdata table with one scale column and the named vectors after it."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path}: no data rows")
    header, rows = lines[0], lines[1:]
    if header[1:] != names:
        raise BenchError(f"{path}: columns {' '.join(header[1:])}, expected {' '.join(names)}")
    for number, row in enumerate(rows, 2):
        if len(row) != len(header) or not all(NUMBER.fullmatch(cell) for cell in row):
            raise BenchError(f"{path}:{number}: not a row of {len(header)} finite numbers")
    table = np.array(rows, dtype=float)
    return table[:, 0], {name: table[:, index + 1] for index, name in enumerate(names)}


def read_echoes(text, names):
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s+=\s+(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1 or not NUMBER.fullmatch(found[0]):
            raise BenchError(f"ngspice printed no single number for {name}")
        values[name] = float(found[0])
    return values


def preamble(title, header, netlist, top):
    return (f"* {title}\n.include {header}\n.include {netlist}\n"
            + (f".include {top}\n" if top else ""))


# Block simulations

def simulate_blocks(folder, header, netlist, top, step):
    """Gate lines, element sources and bias nodes of the chain against VCTRL.

    VCTRL is ramped slowly in a transient rather than swept in DC: every point then starts
    from the last one, which is twenty times faster here, and at RAMP_V_PER_S the lines lag
    the ramp by well under 1 mV.
    """
    length = (VCTRL_STOP - VCTRL_START) / RAMP_V_PER_S
    stimulus = STIMULUS.replace(
        "vctrl vctrl 0 1.2",
        f"vctrl vctrl 0 pwl(0 {VCTRL_START} {RAMP_SETTLE_S:g} {VCTRL_START} "
        f"{RAMP_SETTLE_S + length:g} {VCTRL_STOP})")
    lines = [preamble("frictiongain model blocks: gate lines against VCTRL", header, netlist,
                      top), stimulus]
    names = ["vctrl_now"] + list(PROBES)
    saves = [f"let {name} = {expression}" for name, expression in PROBES.items()]
    lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
              "set filetype=ascii",
              f"tran {RAMP_STEP_S:g} {RAMP_SETTLE_S + length:g} {RAMP_SETTLE_S:g} "
              f"{RAMP_STEP_S:g}",
              "let vctrl_now = v(vctrl)", *saves,
              f"wrdata blocks.txt {' '.join(names)}", ".endc", ".end", ""]
    run_deck(folder, "blocks", "\n".join(lines), ["blocks.txt"])

    # Take each probe at the control points
    _, table = read_table(folder / "blocks.txt", names)
    ramp = table["vctrl_now"]
    if np.any(np.diff(ramp) < 0) or ramp[0] > VCTRL_START + 1e-6 or ramp[-1] < VCTRL_STOP - 1e-6:
        raise BenchError("the control ramp in blocks.txt does not run from start to stop")
    count = int(round((VCTRL_STOP - VCTRL_START) / step)) + 1
    vctrl = np.round(np.linspace(VCTRL_START, VCTRL_STOP, count), 6)
    probes = {name: np.interp(vctrl, ramp, table[name]) for name in PROBES}
    return vctrl, probes


def element_gates(probes):
    """Gate-source voltage of each triode device against VCTRL (source-gate for PMOS)."""
    return {
        "r1": [probes["vg1n"] - probes["s_r1"], probes["vg1nx"] - probes["s_r1"]],
        "r2a": [probes["vg2a"] - probes["s_r2a"], probes["vg2ax"] - probes["s_r2a"]],
        "r1p": [probes["s_r1p"] - probes["vg1p"]],
        "r2b": [probes["vg2b"] - probes["s_r2b"], probes["vg2bx"] - probes["s_r2b"]],
    }


def simulate_laws(folder, header, netlist, probes, temp_c):
    """Conductance of a copy of each triode device against its gate, at its own source."""
    middle = len(probes["vcm"]) // 2
    start, stop, step = LAW_SWEEP
    lines = [preamble("frictiongain model blocks: triode devices at 1 mV", header, netlist,
                      None), "vsweep sweep 0 0"]
    for name, (kind, width, length, body) in ELEMENTS.items():
        source = probes[f"s_{name}"][middle]
        sign = 1 if kind == "n" else -1
        body_node = {"0": "0", "source": f"s_{name}", "vcm": f"b_{name}"}[body]
        lines += [f"vs_{name} s_{name} 0 {source:.6f}",
                  f"vb_{name} b_{name} 0 {probes['vcm'][middle]:.6f}",
                  f"eg_{name} g_{name} s_{name} sweep 0 {sign}",
                  f"vd_{name} d_{name} s_{name} {sign * 1e-3:g}",
                  mos(f"t_{name}", f"d_{name}", f"g_{name}", f"s_{name}", body_node, kind,
                      width, length)]
    names = list(ELEMENTS)
    lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
              "set filetype=ascii", f"dc vsweep {start} {stop} {step}",
              *[f"let {name} = abs(i(vd_{name}))/1m" for name in names],
              f"wrdata laws.txt {' '.join(names)}", ".endc", ".end", ""]
    run_deck(folder, "laws", "\n".join(lines), ["laws.txt"])
    sweep, conductance = read_table(folder / "laws.txt", names)

    # Fit each law over the gate range that its lines cover
    gates = element_gates(probes)
    laws = {}
    for name in names:
        low = min(gate.min() for gate in gates[name]) - LAW_MARGIN_V
        high = max(gate.max() for gate in gates[name]) + LAW_MARGIN_V
        if low < start or high > stop:
            raise BenchError(f"{name}: its gates run from {low:.3f} V to {high:.3f} V, "
                             f"outside the law sweep")
        inside = (sweep >= low) & (sweep <= high)
        floor = np.interp(gates[name][0], sweep, conductance[name]).min()
        law = gainlaw.fit_law(sweep[inside], conductance[name][inside], temp_c, floor)
        error = ((law.conductance(sweep[inside]) - conductance[name][inside])
                 / (conductance[name][inside] + floor))
        note(f"model: law {name}: beta {law.beta:.4g} A/V2, Vt {law.threshold:.4f} V, "
             f"n {law.slope:.3f}, theta {law.theta:.3f} /V, largest fit error "
             f"{100 * np.abs(error).max():.2f}% of the element over {low:.3f} V to "
             f"{high:.3f} V")
        laws[name] = law
    return gainlaw.Laws(**laws)


def unit_bias(probes, probe):
    """Voltage of a unit's terminal at maximum gain, the last control point."""
    if probe == "0":
        return 0.0
    if probe == "vdd":
        return float(os.environ["SIGNOFF_VDD"])
    if probe == "inp":
        return 0.9
    return float(probes[probe][-1])


def simulate_units(folder, header, netlist, probes):
    """Noise and small-signal figures of one unit of each group, at maximum gain.

    Each unit is a copy held at its own terminal voltages. Its drain current runs through
    a current-controlled source, whose output noise is the unit's noise current. Steps of
    1 mV at the gate, the source and the drain give gm, gm + gmb + gds and gds.
    """
    lines = [preamble("frictiongain model blocks: noise and output resistance of the units",
                      header, netlist, None), ".param dg=0 ds=0 dd=0",
             "vdummy dummy 0 0 ac 1", "rdummy dummy 0 1k"]
    for index, (cell, group, kind, width, length, series, units, drain, gate, source,
                body) in enumerate(UNITS):
        name = f"u{index}"
        sign = "+" if kind == "n" else "-"
        for node, probe, step in (("d", drain, "dd"), ("g", gate, "dg"), ("s", source, "ds")):
            lines.append(f"v{node}_{name} {node}_{name} 0 "
                         f"{{{unit_bias(probes, probe):.6f} {sign} {step}}}")
        body_node = f"b_{name}"
        lines.append(f"vb_{name} {body_node} 0 {unit_bias(probes, body):.6f}"
                     if body != source else f"vb_{name} {body_node} s_{name} 0")
        lines += [f"vm_{name} d_{name} dm_{name} 0", f"h_{name} n_{name} 0 vm_{name} 1"]
        lines += stack(f"m_{name}", f"dm_{name}", f"g_{name}", f"s_{name}", body_node, kind,
                       width, length, series)
    count = len(UNITS)
    lines += [".control", "set num_threads=1", "set numdgt=12"]
    noisy = [index for index in range(count) if UNITS[index][1] in NOISY]
    for run, index in enumerate(noisy, 1):
        lines += [f"noise v(n_u{index}) vdummy dec 200 {gainlaw.NOISE_LOW_HZ:g} "
                  f"{gainlaw.NOISE_HIGH_HZ:g}",
                  f"setplot noise{2 * run}", f"let noise_u{index} = onoise_total",
                  f"print noise_u{index}"]
    for stage, (terminal, value) in UNIT_STEPS.items():
        lines += [f"alterparam {terminal} = {value}", "reset", "op"]
        lines += [f"let i_{stage}_u{index} = i(vm_u{index})\nprint i_{stage}_u{index}"
                  for index in range(count)]
        lines += [f"alterparam {terminal} = 0"]
    lines += [".endc", ".end", ""]
    text = run_deck(folder, "units", "\n".join(lines), [])
    names = [f"noise_u{index}" for index in noisy]
    names += [f"i_{stage}_u{index}" for stage in UNIT_STEPS for index in range(count)]
    values = read_echoes(text, names)

    # Sum each side's banks by group
    noise = {cell: {"pair": 0.0, "tail": 0.0, "output": 0.0} for cell in "12"}
    conductance = {cell: {} for cell in "12"}
    for index, (cell, group, *_, units, _d, _g, _s, _b) in enumerate(UNITS):
        if group in NOISY:
            key = group if group in ("pair", "tail") else "output"
            noise[cell][key] += units * values[f"noise_u{index}"]**2
        steps = {terminal: abs(values[f"i_{terminal}_up_u{index}"]
                               - values[f"i_{terminal}_down_u{index}"]) / 2e-3
                 for terminal in ("dg", "ds", "dd")}
        figures = conductance[cell].setdefault(group, {"gm": 0.0, "gms": 0.0, "gds": 0.0})
        figures["gm"] += units * steps["dg"]
        figures["gms"] += units * steps["ds"]
        figures["gds"] += units * steps["dd"]

    # Build each cell's output from its units
    def cascode(figures):
        return figures["gms"] - figures["gds"], 1 / figures["gds"]

    first_groups, second_groups = conductance["1"], conductance["2"]
    gm_c, ro_c = cascode(first_groups["cascode"])
    first_output = gainlaw.FoldedOutput(
        fold=1 / first_groups["fold"]["gds"], other=1 / first_groups["out"]["gds"],
        cascode_gm=gm_c, cascode_ro=ro_c)
    gm_q, ro_q = cascode(second_groups["load_cascode"])
    load = gainlaw.cascoded(1 / second_groups["load"]["gds"], gm_q, ro_q)
    gm_c, ro_c = cascode(second_groups["cascode"])
    second_output = gainlaw.FoldedOutput(
        fold=1 / second_groups["fold"]["gds"], other=load, cascode_gm=gm_c, cascode_ro=ro_c)
    tails = (1 / first_groups["tail"]["gds"], 1 / second_groups["tail"]["gds"])

    # Take each pair's gm, and gmb + gds over gm, from its copy
    pairs = {cell: (conductance[cell]["pair"]["gm"],
                    conductance[cell]["pair"]["gms"] / conductance[cell]["pair"]["gm"] - 1)
             for cell in "12"}
    return ((gainlaw.CellNoise(**noise["1"]), gainlaw.CellNoise(**noise["2"])),
            (first_output, second_output), tails, pairs)


def simulate_chain(folder, header, netlist, top, vctrl):
    """The transistors' own gain at each control point and input noise at maximum gain."""
    points = " ".join(f"{value:.6f}" for value in vctrl)
    lines = [preamble("frictiongain chain beside the model", header, netlist, top),
             STIMULUS, ".control", "set num_threads=1", "set wr_vecnames",
             "set wr_singlescale", "set filetype=ascii",
             "setplot new", "set sweep = $curplot", f"compose vctrl values {points}",
             "let gain_db = vctrl*0", "let index = 0",
             "while index < length(vctrl)",
             "  let vnow = vctrl[index]", "  alter vctrl dc = $&vnow",
             "  ac lin 1 1k 1k", "  let here = vdb(outp, outn)", "  set acplot = $curplot",
             "  setplot $sweep", "  let gain_db[index] = {$acplot}.here",
             "  destroy $acplot", "  let index = index + 1", "end",
             "wrdata chain.txt gain_db",
             f"alter vctrl dc = {vctrl[-1]:.6f}",
             "noise v(outp, outn) vdiff dec 400 10 20k", "setplot noise2",
             "let chain_noise_uv = inoise_total*1e6",
             "echo chain_noise_uv = $&chain_noise_uv", ".endc", ".end", ""]
    text = run_deck(folder, "chain", "\n".join(lines), ["chain.txt"])
    points_read, table = read_table(folder / "chain.txt", ["gain_db"])
    if points_read.size != vctrl.size or not np.allclose(points_read, vctrl):
        raise BenchError("chain.txt does not hold the model's control points")
    return table["gain_db"], read_echoes(text, ["chain_noise_uv"])["chain_noise_uv"]


# The model against the transistors

def largest_difference(model_db, chain_db):
    """Largest difference in either direction, as its size and where it lies."""
    model_db, chain_db = np.asarray(model_db, dtype=float), np.asarray(chain_db, dtype=float)
    if model_db.shape != chain_db.shape or model_db.size == 0:
        raise BenchError("the model and the chain have different control points")
    difference = model_db - chain_db
    if not np.all(np.isfinite(difference)):
        raise BenchError("a gain of the model or the chain is not a finite number")
    worst = int(np.argmax(np.abs(difference)))
    return float(abs(difference[worst])), worst


def model_figures(vctrl, gain_db):
    try:
        return gainlaw.linearity(vctrl, gain_db)
    except gainlaw.ModelError as error:
        raise BenchError(f"the gain curve has no linearity figure: {error}")


def main(arguments):
    parser = argparse.ArgumentParser(description="frictiongain gain-law model bench")
    parser.add_argument("--step", type=float, default=VCTRL_STEP,
                        help="control step of the block sweep in V")
    parser.add_argument("--model-only", action="store_true",
                        help="leave out the chain's own gain sweep and noise")
    options = parser.parse_args(arguments)

    # Take the run's corner from sign-off
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        note(f"model: the sign-off environment is incomplete ({error})")
        return EXIT_FAILED
    top = Path.cwd() / "spice" / "frictiongain.spice"
    for path in (header, netlist, top):
        if not path.is_file():
            note(f"model: {path} is missing")
            return EXIT_FAILED
    note(f"model: corner {os.environ.get('SIGNOFF_CORNER', '?')}, {temp_c:g} C, "
         f"control step {options.step * 1000:g} mV")

    try:
        # Simulate the blocks and fit the laws
        vctrl, probes = simulate_blocks(folder, header, netlist, top, options.step)
        laws = simulate_laws(folder, header, netlist, probes, temp_c)
        (first_noise, second_noise), outputs, tails, pairs = simulate_units(
            folder, header, netlist, probes)

        # Evaluate the model
        lines = {name: probes[name] for name in
                 ("vg1n", "vg1nx", "vg2a", "vg2ax", "vg2b", "vg2bx", "vg1p")}
        sources = {name: probes[f"s_{name}"] for name in ("r1", "r2a", "r1p", "r2b")}
        flat = {name: np.full(vctrl.size, value) for name, value in
                (("gm1", pairs["1"][0]), ("body1", pairs["1"][1]), ("gm2", pairs["2"][0]),
                 ("body2", pairs["2"][1]))}
        blocks = gainlaw.Blocks(vctrl, lines, sources, **flat, output1=outputs[0],
                                output2=outputs[1], tail1=tails[0], tail2=tails[1])
        model_db = gainlaw.chain_gain_db(laws, blocks)
        model = model_figures(vctrl, model_db)
        terms = gainlaw.chain_noise(laws, blocks, first_noise, second_noise, SOURCE_OHMS,
                                    temp_c)
        model_noise_uv = 1e6 * np.sqrt(sum(terms.values()))
        first, second = gainlaw.cells(laws, blocks)

        # Simulate the chain at the same control points
        if not options.model_only:
            chain_db, chain_noise_uv = simulate_chain(folder, header, netlist, top, vctrl)
            chain = model_figures(vctrl, chain_db)
            error_db, worst = largest_difference(model_db, chain_db)
    except (BenchError, gainlaw.ModelError, OSError) as error:
        note(f"model: {error}")
        return EXIT_FAILED

    # Write the curves for the datasheet
    columns = [vctrl, model_db] + ([] if options.model_only else [chain_db])
    names = "vctrl model_db" + ("" if options.model_only else " chain_db")
    np.savetxt(folder / "model_curve.txt", np.column_stack(columns), fmt="%.6f",
               header=names, comments="")

    # Print the figures
    figures = {
        "model_max_db": model["max_db"], "model_range_db": model["range_db"],
        "model_linearity_db": model["linearity_db"], "model_noise_uv": model_noise_uv,
        "cell1_max_db": gainlaw.decibels(gainlaw.folded_gain(*first))[-1],
        "cell2_max_db": gainlaw.decibels(gainlaw.folded_gain(*second))[-1],
        "cell1_min_db": gainlaw.decibels(gainlaw.folded_gain(*first))[0],
        "cell2_min_db": gainlaw.decibels(gainlaw.folded_gain(*second))[0],
        "gm1_us": 1e6 * first[2][-1], "body1": first[3][-1],
        "gm2_us": 1e6 * second[2][-1], "body2": second[3][-1],
        "tail1_mohm": 1e-6 * tails[0], "tail2_mohm": 1e-6 * tails[1],
    }
    for name, power in terms.items():
        figures[f"model_noise_{name}_uv"] = 1e6 * np.sqrt(power)
    if not options.model_only:
        figures.update({
            "error_db": error_db,
            "chain_max_db": chain["max_db"], "chain_range_db": chain["range_db"],
            "chain_linearity_db": chain["linearity_db"], "chain_noise_uv": chain_noise_uv,
        })
        note(f"model: largest difference {model_db[worst] - chain_db[worst]:+.3f} dB "
             f"at VCTRL = {vctrl[worst]:.3f} V")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
