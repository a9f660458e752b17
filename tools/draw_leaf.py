#!/usr/bin/env python3
# Draw an xschem leaf from a SPICE sketch

import argparse
import math
import os
import re
import shutil
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

GENERATOR_NOTE = ("first drawn by tools/draw_leaf.py from the SPICE sketch {sketch}; "
                  "edited by hand since")
XSCHEM_HEADER = "v {xschem version=3.4.7 file_version=1.2}"

# Label text of lab_pin and the port symbols is drawn at size 0.33
LABEL_CHAR = 9.5
LABEL_GAP = 12.0
REASON_SIZE = 0.25
REASON_CHAR = 7.0
REASON_LINE = 17.0
GRID = 10
COLUMNS = 4


class SketchError(Exception):
    pass


@dataclass
class DeviceKind:
    symbol: str
    pins: tuple
    required: tuple
    row: int


DEVICE_KINDS = {
    "sky130_fd_pr__pfet_01v8": DeviceKind("sky130_fd_pr/pfet_01v8.sym", ("D", "G", "S", "B"),
                                          ("W", "L", "ad", "as", "pd", "ps"), 0),
    "sky130_fd_pr__nfet_01v8": DeviceKind("sky130_fd_pr/nfet_01v8.sym", ("D", "G", "S", "B"),
                                          ("W", "L", "ad", "as", "pd", "ps"), 1),
    "sky130_fd_pr__res_high_po": DeviceKind("sky130_fd_pr/res_high_po.sym", ("M", "P", "B"),
                                            ("W", "L"), 2),
}
CAPACITOR = DeviceKind("devices/capa.sym", ("p", "m"), (), 3)

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?[a-zA-Z]*$")
PARAMETER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
NET_NAME = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_.\-]*$")
INSTANCE_NAME = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_.\-]*$")


@dataclass
class Device:
    name: str
    kind: DeviceKind
    nodes: list
    params: dict
    value: str = ""
    reason: str = ""
    where: str = ""


@dataclass
class Sketch:
    name: str = ""
    title: str = ""
    ports: list = field(default_factory=list)
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    devices: list = field(default_factory=list)


@dataclass
class Symbol:
    pins: dict
    template: dict


# Sketch reading

def split_reason(text):
    match = re.search(r"\s\$(\s|$)", text)
    if not match:
        return text, ""
    return text[:match.start()], text[match.end():].strip()


def tokenize(text, where):
    tokens = []
    current = ""
    quoted = False
    for index, char in enumerate(text):
        if char == "'":
            quoted = not quoted
            current += char
        elif char.isspace() and not quoted:
            # Keep "W = 2" together as ngspice does
            if current.endswith("=") or text[index:].lstrip().startswith("="):
                continue
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if quoted:
        raise SketchError(f"{where}: unbalanced single quote")
    if current:
        tokens.append(current)
    return tokens


def check_value(value, what, where):
    if value.startswith("'"):
        if len(value) < 3 or not value.endswith("'") or value.count("'") != 2:
            raise SketchError(f"{where}: {what} has a malformed quoted expression {value!r}")
    elif not NUMBER.match(value):
        raise SketchError(f"{where}: {what}={value!r} is neither a number nor a quoted expression")


def check_net(net, where):
    if not NET_NAME.match(net):
        raise SketchError(f"{where}: net name {net!r} cannot be drawn as an xschem label")


def logical_lines(path):
    statements = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        line = raw.rstrip()
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("*"):
            statements.append(("comment", number, stripped[1:].strip(), ""))
            continue
        body, reason = split_reason(line)
        if stripped.startswith("+"):
            last = next((index for index in range(len(statements) - 1, -1, -1)
                         if statements[index][0] == "statement"), None)
            if last is None:
                raise SketchError(f"{path}:{number}: continuation line with nothing to continue")
            kind, start, text, old_reason = statements[last]
            joined_reason = " ".join(part for part in (old_reason, reason) if part)
            statements[last] = (kind, start, text + " " + body.strip()[1:], joined_reason)
            continue
        statements.append(("statement", number, body.strip(), reason))
    return statements


def parse_device(tokens, reason, where):
    name = tokens[0]
    letter = name[0].upper()
    if letter == "C":
        if len(tokens) != 4:
            raise SketchError(f"{where}: capacitor {name} needs two nodes and a value, "
                              f"got {len(tokens) - 1} fields")
        for net in tokens[1:3]:
            check_net(net, where)
        check_value(tokens[3], "value", where)
        if not INSTANCE_NAME.match(name):
            raise SketchError(f"{where}: device name {name!r} is not usable in xschem")
        return Device(name, CAPACITOR, tokens[1:3], {}, tokens[3], reason, where)

    if letter != "X":
        raise SketchError(f"{where}: unknown device type {name!r} (only X instances of "
                          f"{', '.join(DEVICE_KINDS)} and C capacitors are drawn)")

    positional = []
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not PARAMETER.match(key) or not value:
                raise SketchError(f"{where}: malformed parameter {token!r}")
            if key.lower() in (existing.lower() for existing in params):
                raise SketchError(f"{where}: parameter {key} given twice")
            params[key] = value
        elif params:
            raise SketchError(f"{where}: {token!r} follows the parameters; expected name=value")
        else:
            positional.append(token)
    if len(positional) < 2:
        raise SketchError(f"{where}: {name} has no nodes or no device model")
    model = positional[-1]
    nodes = positional[:-1]
    kind = DEVICE_KINDS.get(model.lower())
    if kind is None:
        raise SketchError(f"{where}: unknown device type {model!r} for {name} (known: "
                          f"{', '.join(DEVICE_KINDS)})")
    if len(nodes) != len(kind.pins):
        raise SketchError(f"{where}: {model} needs {len(kind.pins)} nodes "
                          f"({' '.join(kind.pins)}), {name} has {len(nodes)}")
    for net in nodes:
        check_net(net, where)
    if len(name) < 2 or not INSTANCE_NAME.match(name[1:]):
        raise SketchError(f"{where}: device name {name!r} is not usable in xschem")
    for key, value in params.items():
        check_value(value, key, where)
    return Device(name, kind, nodes, params, "", reason, where)


def read_sketch(path):
    sketch = Sketch()
    state = "before"
    for kind, number, text, reason in logical_lines(path):
        where = f"{path}:{number}"
        if kind == "comment":
            if not sketch.title and text:
                sketch.title = text
            lowered = text.lower()
            for label, target in (("inputs:", sketch.inputs), ("outputs:", sketch.outputs)):
                if lowered.startswith(label):
                    target.extend(text[len(label):].split())
            continue
        tokens = tokenize(text, where)
        head = tokens[0].lower()
        if head == ".subckt":
            if state != "before":
                raise SketchError(f"{where}: a sketch holds exactly one .subckt")
            if len(tokens) < 2:
                raise SketchError(f"{where}: .subckt has no name")
            if any("=" in token or token.lower() == "params:" for token in tokens[2:]):
                raise SketchError(f"{where}: subcircuit parameters are not supported")
            sketch.name = tokens[1]
            sketch.ports = tokens[2:]
            for port in sketch.ports:
                check_net(port, where)
            if len({port.lower() for port in sketch.ports}) != len(sketch.ports):
                raise SketchError(f"{where}: a port is listed twice on the .subckt line")
            state = "inside"
        elif head == ".ends":
            if state != "inside":
                raise SketchError(f"{where}: .ends without .subckt")
            state = "after"
        elif head == ".end" and state == "after":
            continue
        elif state != "inside":
            raise SketchError(f"{where}: {tokens[0]!r} outside the .subckt block")
        elif head.startswith("."):
            raise SketchError(f"{where}: {tokens[0]} is not supported inside a leaf sketch")
        else:
            device = parse_device(tokens, reason, where)
            if any(other.name.lower() == device.name.lower() for other in sketch.devices):
                raise SketchError(f"{where}: device name {device.name} is used twice")
            sketch.devices.append(device)
    if state == "before":
        raise SketchError(f"{path}: no .subckt line")
    if state == "inside":
        raise SketchError(f"{path}: missing .ends for subcircuit {sketch.name}")
    if not sketch.devices:
        raise SketchError(f"{path}: subcircuit {sketch.name} has no devices")
    ports = {port.lower() for port in sketch.ports}
    for label, names in (("inputs", sketch.inputs), ("outputs", sketch.outputs)):
        for name in names:
            if name.lower() not in ports:
                raise SketchError(f"{path}: '* {label}:' names {name}, which is not a port")
    both = {name.lower() for name in sketch.inputs} & {name.lower() for name in sketch.outputs}
    if both:
        raise SketchError(f"{path}: {', '.join(sorted(both))} listed as input and output")
    if not sketch.title:
        sketch.title = sketch.name
    return sketch


# Symbol reading

def unescape(text):
    return re.sub(r"\\(.)", r"\1", text, flags=re.S)


def parse_props(text):
    props = {}
    index = 0
    while index < len(text):
        while index < len(text) and text[index].isspace():
            index += 1
        start = index
        while index < len(text) and text[index] != "=" and not text[index].isspace():
            index += 1
        key = text[start:index]
        if index >= len(text) or text[index] != "=":
            if key:
                props[key] = ""
            continue
        index += 1
        if index < len(text) and text[index] == '"':
            index += 1
            value = ""
            while index < len(text) and text[index] != '"':
                if text[index] == "\\" and index + 1 < len(text):
                    index += 1
                value += text[index]
                index += 1
            index += 1
        else:
            start = index
            while index < len(text) and not text[index].isspace():
                index += 1
            value = text[start:index]
        props[key] = value
    return props


def records(text):
    # Split an xschem file into records: a one-letter tag, then words and braced blocks
    tags = set("vGKVSELBPATNC")
    current = None
    index = 0
    while index < len(text):
        char = text[index]
        if char.isspace():
            index += 1
        elif char == "{":
            depth = 0
            start = index
            while index < len(text):
                if text[index] == "\\":
                    index += 2
                    continue
                if text[index] == "{":
                    depth += 1
                elif text[index] == "}":
                    depth -= 1
                    if depth == 0:
                        break
                index += 1
            if current is not None:
                current[1].append(("block", text[start + 1:index]))
            index += 1
        else:
            start = index
            while index < len(text) and not text[index].isspace() and text[index] != "{":
                index += 1
            word = text[start:index]
            if word in tags:
                if current is not None:
                    yield current
                current = (word, [])
            elif current is not None:
                current[1].append(("word", word))
    if current is not None:
        yield current


def read_symbol(path):
    pins = []
    template = {}
    for tag, fields in records(Path(path).read_text()):
        words = [value for kind, value in fields if kind == "word"]
        blocks = [value for kind, value in fields if kind == "block"]
        if tag == "K" and blocks:
            props = parse_props(unescape(blocks[0]))
            template = parse_props(props.get("template", ""))
        elif tag == "B" and words and words[0] == "5" and blocks:
            x1, y1, x2, y2 = (float(value) for value in words[1:5])
            props = parse_props(unescape(blocks[0]))
            order = float(props.get("sim_pinnumber", len(pins)))
            pins.append((order, props["name"], ((x1 + x2) / 2, (y1 + y2) / 2)))
    # Netlist node order is the pin record order unless sim_pinnumber says otherwise
    pins.sort(key=lambda pin: pin[0])
    return Symbol({name: position for _, name, position in pins}, template)


def find_libraries():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = os.environ.get("PDK", "sky130A")
    kit = Path(pdk_root) / pdk / "libs.tech" / "xschem"
    candidates = []
    if os.environ.get("XSCHEM_SHAREDIR"):
        candidates.append(Path(os.environ["XSCHEM_SHAREDIR"]))
    binary = shutil.which("xschem")
    if binary:
        candidates.append(Path(binary).resolve().parent.parent / "share" / "xschem")
    candidates += [Path("/usr/local/share/xschem"), Path("/usr/share/xschem")]
    system = next((path / "xschem_library" for path in candidates
                   if (path / "xschem_library" / "devices" / "ipin.sym").is_file()), None)
    if not (kit / "sky130_fd_pr" / "nfet_01v8.sym").is_file():
        raise SketchError(f"kit symbols not found under {kit} (set PDK_ROOT)")
    if system is None:
        raise SketchError("xschem's devices library not found (set XSCHEM_SHAREDIR)")
    return {"sky130_fd_pr": kit, "devices": system}


def load_symbols(names):
    libraries = find_libraries()
    symbols = {}
    for name in names:
        library = libraries[name.split("/")[0]]
        symbols[name] = read_symbol(library / name)
    return symbols


# Schematic writing

def transform(x, y, rotation, flip):
    # xschem applies the flip before the clockwise rotation
    if flip:
        x = -x
    for _ in range(rotation % 4):
        x, y = -y, x
    return x, y


def escape_block(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def format_value(value):
    if re.match(r"[A-Za-z0-9_.+\-]+$", value):
        return value
    return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'


def snap(value):
    return int(math.ceil(value / GRID) * GRID)


def label_orientation(x, y):
    # Point each label away from its symbol so no text runs over the body
    if abs(x) >= abs(y):
        return (0, 1) if x > 0 else (0, 0)
    return (3, 1) if y < 0 else (1, 1)


def instance(symbol, x, y, rotation, flip, props):
    lines = [f"{key}={format_value(value)}" for key, value in props.items()]
    body = "\n".join(lines)
    return f"C {{{symbol}}} {x:g} {y:g} {rotation} {flip} {{{escape_block(body)}}}"


def text(content, x, y, size, props=""):
    return f"T {{{escape_block(content)}}} {x:g} {y:g} 0 0 {size:g} {size:g} {{{props}}}"


def device_props(device, symbol):
    props = {}
    given = {key.lower(): (key, value) for key, value in device.params.items()}
    if device.kind is CAPACITOR:
        props["m"] = symbol.template.get("m", "1")
        props["value"] = device.value
        return props
    keys = {key.lower(): key for key in symbol.template if key != "name"}
    for key, (original, value) in given.items():
        if key == "m":
            raise SketchError(f"{device.where}: {device.name} carries m=; kit devices keep "
                              f"mult=1 and are repeated instead")
        if key not in keys or key in ("model", "spiceprefix"):
            raise SketchError(f"{device.where}: {device.name} has unknown parameter "
                              f"{original} for {device.kind.symbol}")
    for key in device.kind.required:
        if key.lower() not in given:
            raise SketchError(f"{device.where}: {device.name} lacks {key}=")
    if "mult" in given and given["mult"][1] != "1":
        raise SketchError(f"{device.where}: {device.name} has mult={given['mult'][1]}; "
                          f"kit devices keep mult=1 and are repeated instead")
    for key, value in symbol.template.items():
        if key == "name":
            continue
        props[key] = given[key.lower()][1] if key.lower() in given else value
    return props


def instance_names(sketch):
    names = [device.name if device.kind is CAPACITOR else device.name[1:]
             for device in sketch.devices]
    seen = {}
    for device, name in zip(sketch.devices, names):
        if name.lower() in seen:
            raise SketchError(f"{device.where}: {device.name} would be drawn as {name}, "
                              f"like {seen[name.lower()]}")
        seen[name.lower()] = device.name
    return names


def name_source(prefix, taken):
    # Number pins and labels around any device that already uses such a name
    number = 0
    while True:
        number += 1
        if f"{prefix}{number}".lower() not in taken:
            yield f"{prefix}{number}"


def draw(sketch, sketch_label):
    symbols = load_symbols(["devices/ipin.sym", "devices/opin.sym", "devices/iopin.sym",
                            "devices/lab_pin.sym", CAPACITOR.symbol]
                           + [kind.symbol for kind in DEVICE_KINDS.values()])
    names = instance_names(sketch)
    taken = {name.lower() for name in names}
    pin_names = name_source("p", taken)
    label_names = name_source("l", taken)

    # Size the grid from the longest label and reason
    nets = [net for device in sketch.devices for net in device.nodes] + sketch.ports
    label_reach = LABEL_GAP + LABEL_CHAR * max(len(net) for net in nets)
    column_pitch = snap(2 * label_reach + 160)
    reason_chars = max(12, int((column_pitch - 40) / REASON_CHAR))
    reasons = {device.name: textwrap.wrap(device.reason, reason_chars) for device in sketch.devices}
    reason_lines = max(len(lines) for lines in reasons.values())
    row_pitch = snap(60 + 2 * label_reach + reason_lines * REASON_LINE + 60)
    port_x = 0
    grid_x = snap(port_x + label_reach + 80 + label_reach)

    lines = [XSCHEM_HEADER, "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(text(sketch.title, port_x - label_reach, -150, 0.6))
    lines.append(text(GENERATOR_NOTE.format(sketch=sketch_label), port_x - label_reach, -100, 0.3))

    # Place ports in .subckt order
    inputs = {name.lower() for name in sketch.inputs}
    outputs = {name.lower() for name in sketch.outputs}
    for number, port in enumerate(sketch.ports, start=1):
        kind = "ipin" if port.lower() in inputs else "opin" if port.lower() in outputs else "iopin"
        lines.append(instance(f"devices/{kind}.sym", port_x, 40 * (number - 1), 0, 0,
                              {"name": next(pin_names), "lab": port,
                               "sim_pinnumber": str(number)}))

    # Place devices by kind, one row group each
    row = 0
    for group in sorted({device.kind.row for device in sketch.devices}):
        members = [(device, name) for device, name in zip(sketch.devices, names)
                   if device.kind.row == group]
        for index, (device, name) in enumerate(members):
            x = grid_x + (index % COLUMNS) * column_pitch
            y = (row + index // COLUMNS) * row_pitch + snap(label_reach + 30)
            symbol = symbols[device.kind.symbol]
            if tuple(symbol.pins) != device.kind.pins:
                raise SketchError(f"{device.kind.symbol} now orders its pins "
                                  f"{' '.join(symbol.pins)}; expected {' '.join(device.kind.pins)}")
            props = {"name": name} | device_props(device, symbol)
            lines.append(instance(device.kind.symbol, x, y, 0, 0, props))

            # Put a label exactly on every pin
            for pin, net in zip(device.kind.pins, device.nodes):
                pin_x, pin_y = transform(*symbol.pins[pin], 0, 0)
                rotation, flip = label_orientation(pin_x, pin_y)
                lines.append(instance("devices/lab_pin.sym", x + pin_x, y + pin_y, rotation, flip,
                                      {"name": next(label_names), "lab": net}))

            for offset, content in enumerate(reasons[device.name]):
                lines.append(text(content, x - label_reach,
                                  y + 40 + label_reach + offset * REASON_LINE, REASON_SIZE))
        row += math.ceil(len(members) / COLUMNS)
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(
        prog="draw_leaf.py", description="Draw a first-cut xschem leaf from a SPICE sketch.")
    parser.add_argument("sketch", type=Path, help="SPICE sketch holding one .subckt")
    parser.add_argument("schematic", type=Path, help="schematic to write, xschem/NAME.sch")
    parser.add_argument("--force", action="store_true",
                        help="overwrite an existing schematic, losing its hand edits")
    arguments = parser.parse_args(argv[1:])
    sketch_path, output = arguments.sketch, arguments.schematic
    try:
        sketch = read_sketch(sketch_path)
        if output.suffix != ".sch":
            raise SketchError(f"{output}: the schematic must end in .sch")
        if output.stem != sketch.name:
            raise SketchError(f"{output}: xschem names the subcircuit after the file, so it "
                              f"must be {sketch.name}.sch")
        # Refuse to redraw, because the schematic is the source once drawn
        if output.exists() and not arguments.force:
            raise SketchError(f"{output} exists and may carry hand edits; "
                              f"use --force to draw it again")
        content = draw(sketch, sketch_path.name)
        for device in sketch.devices:
            if not device.reason:
                print(f"draw_leaf: warning: {device.where}: {device.name} gives no reason "
                      f"after ' $ '", file=sys.stderr)
    except (SketchError, OSError) as error:
        print(f"draw_leaf: error: {error}", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(content)
    print(f"draw_leaf: {output}: {len(sketch.devices)} devices, {len(sketch.ports)} ports")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
