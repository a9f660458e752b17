# Drawing leaf schematics from SPICE sketches

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "draw_leaf.py"
CASES = ROOT / "tests" / "cases"
MODELS = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"

sys.path.insert(0, str(ROOT / "tools"))
import draw_leaf  # noqa: E402

# Parameters the kit symbols add to every instance, with the value they must take
MOS_DEFAULTS = {"nf": "1", "mult": "1", "nrd": "'0.29 / W'", "nrs": "'0.29 / W'",
                "sa": "0", "sb": "0", "sd": "0", "m": "1"}
RES_DEFAULTS = {"mult": "1", "m": "1"}
CAP_DEFAULTS = {"m": "1"}


def run_tool(sketch, schematic):
    return subprocess.run([sys.executable, str(TOOL), str(sketch), str(schematic)],
                          capture_output=True, text=True)


def draw_and_netlist(sketch, work):
    name = Path(sketch).stem
    schematic = work / "xschem" / f"{name}.sch"
    result = run_tool(sketch, schematic)
    assert result.returncode == 0, result.stderr
    print(result.stdout.strip())
    return schematic, netlist_leaf(work, name)


def netlist_leaf(work, name):
    # Netlist through the project's own make rule, from an empty HOME as in CI
    home = work / "home"
    home.mkdir(exist_ok=True)
    environment = dict(os.environ, HOME=str(home))
    target = f"build/netlist/{name}.spice"
    made = subprocess.run(["make", "-f", str(ROOT / "Makefile"), "-C", str(work), target],
                          capture_output=True, text=True, env=environment)
    assert made.returncode == 0, made.stdout + made.stderr
    print(f"netlisted {target}")
    return work / target


def read_netlist(path):
    statements = []
    for line in Path(path).read_text().splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            statements[-1] += " " + stripped[1:]
        else:
            statements.append(stripped)

    assert statements[0].lower().startswith(".subckt"), statements[0]
    assert statements[-1].lower() == ".ends", statements[-1]
    header = statements[0].split()
    devices = {}
    for statement in statements[1:-1]:
        tokens = draw_leaf.tokenize(statement, path)
        name = tokens[0]
        positional = [token for token in tokens[1:] if "=" not in token]
        params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
        devices[name] = (positional[:-1], positional[-1], params)
    return header[1], header[2:], devices


def expected_devices(sketch):
    devices = {}
    for device in sketch.devices:
        if device.kind is draw_leaf.CAPACITOR:
            devices[device.name] = (device.nodes, device.value, {}, CAP_DEFAULTS)
            continue
        model = next(key for key, kind in draw_leaf.DEVICE_KINDS.items() if kind is device.kind)
        defaults = RES_DEFAULTS if model == "sky130_fd_pr__res_high_po" else MOS_DEFAULTS
        devices[device.name] = (device.nodes, model, device.params, defaults)
    return devices


def check_netlist_matches(sketch_path, netlist_path):
    sketch = draw_leaf.read_sketch(sketch_path)
    name, ports, devices = read_netlist(netlist_path)
    assert name == sketch.name
    assert ports == sketch.ports, f"port order {ports} != {sketch.ports}"
    expected = expected_devices(sketch)
    assert sorted(devices) == sorted(expected)

    for device, (nodes, model, params, defaults) in expected.items():
        got_nodes, got_model, got_params = devices[device]
        assert got_nodes == nodes, f"{device}: nodes {got_nodes} != {nodes}"
        assert got_model.lower() == model.lower(), f"{device}: {got_model} != {model}"
        lowered = {key.lower(): value for key, value in got_params.items()}
        for key, value in params.items():
            assert lowered.get(key.lower()) == value, f"{device}: {key}={lowered.get(key.lower())}"
        for key, value in lowered.items():
            if key in {given.lower() for given in params}:
                continue
            assert defaults.get(key) == value, f"{device}: unexpected {key}={value}"
    print(f"{sketch.name}: {len(ports)} ports and {len(devices)} devices match the sketch")


def schematic_records(path):
    return list(draw_leaf.records(Path(path).read_text()))


def test_mirror_netlist_matches_sketch(tmp_path):
    sketch = CASES / "draw_mirror.spice"
    _, netlist = draw_and_netlist(sketch, tmp_path)
    check_netlist_matches(sketch, netlist)


def test_mixed_netlist_matches_sketch(tmp_path):
    sketch = CASES / "draw_mixed.spice"
    _, netlist = draw_and_netlist(sketch, tmp_path)
    check_netlist_matches(sketch, netlist)


def test_port_order_survives_reordered_pins(tmp_path):
    sketch = CASES / "draw_mixed.spice"
    schematic, netlist = draw_and_netlist(sketch, tmp_path)

    # Move the port instances to the end of the file in reverse order, as hand edits may
    chunks = re.split(r"\n(?=[A-Za-z] )", schematic.read_text().rstrip("\n"))
    ports = [chunk for chunk in chunks if re.match(r"C \{devices/i?o?pin\.sym\}", chunk)]
    others = [chunk for chunk in chunks if chunk not in ports]
    assert len(ports) == 11
    schematic.write_text("\n".join(others + ports[::-1]) + "\n")
    first = re.search(r"C \{devices/i?o?pin\.sym\}[^}]*", schematic.read_text()).group(0)
    assert "lab=TRIM_B" in first
    netlist.unlink()
    check_netlist_matches(sketch, netlist_leaf(tmp_path, "draw_mixed"))


def test_schematic_carries_texts_and_pin_kinds(tmp_path):
    sketch_path = CASES / "draw_mixed.spice"
    schematic = tmp_path / "draw_mixed.sch"
    assert run_tool(sketch_path, schematic).returncode == 0
    sketch = draw_leaf.read_sketch(sketch_path)

    # Collect the sheet texts and the port instances
    texts = []
    pins = {}
    for tag, fields in schematic_records(schematic):
        blocks = [value for kind, value in fields if kind == "block"]
        if tag == "T":
            texts.append(draw_leaf.unescape(blocks[0]))
        elif tag == "C" and blocks[0].startswith("devices/") and "pin.sym" in blocks[0]:
            props = draw_leaf.parse_props(draw_leaf.unescape(blocks[1]))
            if "sim_pinnumber" in props:
                pins[props["lab"]] = (Path(blocks[0]).stem, int(props["sim_pinnumber"]))
    sheet = " ".join(" ".join(texts).split())

    assert sketch.title in texts
    assert any("tools/draw_leaf.py" in text and "edited by hand" in text for text in texts)
    for device in sketch.devices:
        assert " ".join(device.reason.split()) in sheet, f"{device.name}: reason missing"
    print(f"title, generator note and {len(sketch.devices)} reasons are on the sheet")

    assert [pins[port][1] for port in sketch.ports] == list(range(1, len(sketch.ports) + 1))
    for port in sketch.ports:
        expected = ("ipin" if port in sketch.inputs else
                    "opin" if port in sketch.outputs else "iopin")
        assert pins[port][0] == expected, f"{port}: {pins[port][0]}"
    print(f"{len(pins)} ports drawn with their directions")


def test_devices_sit_on_grid_without_overlap(tmp_path):
    schematic = tmp_path / "draw_mixed.sch"
    assert run_tool(CASES / "draw_mixed.spice", schematic).returncode == 0

    # Take every kit symbol and capacitor origin
    origins = []
    for tag, fields in schematic_records(schematic):
        words = [value for kind, value in fields if kind == "word"]
        blocks = [value for kind, value in fields if kind == "block"]
        if tag == "C" and ("sky130_fd_pr/" in blocks[0] or blocks[0] == "devices/capa.sym"):
            origins.append((float(words[0]), float(words[1])))
    assert len(origins) == 10
    for x, y in origins:
        assert x % 10 == 0 and y % 10 == 0, (x, y)
    for index, first in enumerate(origins):
        for second in origins[index + 1:]:
            assert math.dist(first, second) >= 200, (first, second)
    print(f"{len(origins)} devices on a 10-unit grid, at least 200 units apart")


@pytest.mark.parametrize("case, message", [
    pytest.param("draw_garbled.spice", r"draw_garbled\.spice:4: .*needs 4 nodes", id="garbled"),
    pytest.param("draw_unknown.spice",
                 r"draw_unknown\.spice:4: unknown device type 'sky130_fd_pr__nfet_01v8_lvt'",
                 id="unknown"),
    pytest.param("draw_no_ends.spice", r"missing \.ends", id="no-ends"),
])
def test_bad_sketch_case_is_refused(tmp_path, case, message):
    schematic = tmp_path / f"{Path(case).stem}.sch"
    result = run_tool(CASES / case, schematic)
    assert result.returncode != 0
    assert re.search(message, result.stderr), result.stderr
    assert not schematic.exists()
    print(result.stderr.strip())


MIRROR_HEAD = ("* draw_bad test sketch\n.subckt draw_bad VSS IIN IOUT\n"
               "XM1 IIN IIN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 "
               "pd=4.58 ps=4.58 mult=1 $ diode\n")


@pytest.mark.parametrize("line, message", [
    pytest.param("XM2 IOUT IIN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L 8 ad=0.58 as=0.58 "
                 "pd=4.58 ps=4.58", "follows the parameters", id="bare-word"),
    pytest.param("XM2 IOUT IIN VSS VSS sky130_fd_pr__nfet_01v8 W='2*3 L=8 ad=0.58 as=0.58 "
                 "pd=4.58 ps=4.58", "unbalanced single quote", id="open-quote"),
    pytest.param("XM2 IOUT IIN VSS VSS sky130_fd_pr__nfet_01v8 W=two L=8 ad=0.58 as=0.58 "
                 "pd=4.58 ps=4.58", "neither a number nor a quoted expression", id="bad-value"),
    pytest.param("XM2 IOUT IIN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 pd=4.58 ps=4.58",
                 "lacks as=", id="no-as"),
    pytest.param("XM2 IOUT IIN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 "
                 "pd=4.58 ps=4.58 m=2", "carries m=", id="m-given"),
    pytest.param("XM2 IOUT IIN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 "
                 "pd=4.58 ps=4.58 wide=1", "unknown parameter wide", id="unknown-parameter"),
    pytest.param("MN2 IOUT IIN VSS VSS nch W=2u L=8u", "unknown device type 'MN2'",
                 id="mosfet-card"),
    pytest.param("RLOAD IOUT VSS 10k", "unknown device type 'RLOAD'", id="ideal-resistor"),
    pytest.param("Cload IOUT 10f", "needs two nodes and a value", id="capacitor-node"),
    pytest.param("XM1 IOUT IIN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 "
                 "pd=4.58 ps=4.58", "XM1 is used twice", id="same-name"),
])
def test_bad_device_line_is_refused(tmp_path, line, message):
    sketch = tmp_path / "draw_bad.spice"
    sketch.write_text(MIRROR_HEAD + line + "\n.ends\n")
    schematic = tmp_path / "draw_bad.sch"
    result = run_tool(sketch, schematic)
    assert result.returncode != 0
    assert "draw_bad.spice:4:" in result.stderr and message in result.stderr, result.stderr
    assert not schematic.exists()
    print(result.stderr.strip())


def test_drawn_schematic_is_not_overwritten(tmp_path):
    schematic = tmp_path / "draw_mirror.sch"
    assert run_tool(CASES / "draw_mirror.spice", schematic).returncode == 0
    schematic.write_text(schematic.read_text() + "T {hand edit} 0 -300 0 0 0.3 0.3 {}\n")
    result = run_tool(CASES / "draw_mirror.spice", schematic)
    assert result.returncode != 0
    assert "--force" in result.stderr, result.stderr
    assert "hand edit" in schematic.read_text()
    print(result.stderr.strip())


def test_schematic_name_must_match_subcircuit(tmp_path):
    result = run_tool(CASES / "draw_mirror.spice", tmp_path / "other_name.sch")
    assert result.returncode != 0
    assert "must be draw_mirror.sch" in result.stderr, result.stderr
    print(result.stderr.strip())


def test_mirror_netlist_simulates_at_tt(tmp_path):
    _, netlist = draw_and_netlist(CASES / "draw_mirror.spice", tmp_path)

    # Mirror 1 uA into an output held at 0.9 V
    bench = tmp_path / "bench_mirror.spice"
    bench.write_text(f"""* draw_mirror operating point at tt
.lib {MODELS} tt
.include {netlist}
.temp 27
VDD vdd 0 1.8
IREF vdd iin 1u
VOUT out 0 0.9
X1 0 iin out draw_mirror
.control
set num_threads=1
op
let iout = -i(vout)
print v(iin) iout
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(bench)], capture_output=True, text=True,
                            cwd=tmp_path)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "could not find a valid modelname" not in output
    gate = float(re.search(r"v\(iin\)\s*=\s*(\S+)", output).group(1))
    current = float(re.search(r"iout\s*=\s*(\S+)", output).group(1))
    print(f"schematic, ngspice, tt: V(IIN) = {gate:.4f} V, Iout = {current * 1e6:.4f} uA")
    assert 0.4 < gate < 1.0
    assert 0.95e-6 < current < 1.05e-6
