# Copies of drawn devices in the benches and the model

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402

INSTANCE = re.compile(r"\{name=(\S+)\n(.*?)\}", re.S)


# Read each instance's W and L from a schematic
def drawn_sizes(cell):
    text = (ROOT / "xschem" / f"{cell}.sch").read_text()
    sizes = {}
    for name, body in INSTANCE.findall(text):
        width = re.search(r"^W=([\d.]+)$", body, re.M)
        length = re.search(r"^L=([\d.]+)$", body, re.M)
        if width and length:
            sizes[name] = (float(width.group(1)), float(length.group(1)))
    print(f"read {len(sizes)} sized instances from {cell}.sch")
    return sizes


# Each triode copy stands for one drawn device of its element; the kit's models change
# between length bins, so a copy of another size reads another floor.
SPLIT_COPIES = {
    "r1": ("vga_cell_n", "MR1A"),
    "r1x": ("vga_cell_n", "MR1XA"),
    "r2a": ("vga_cell_n", "MR2A0"),
    "r2ax": ("vga_cell_n", "MR2AX0"),
    "r2b": ("vga_cell_p", "MR2A"),
    "r2bx": ("vga_cell_p", "MR2AX"),
    "r1p": ("vga_cell_p", "MR1A"),
}


@pytest.mark.parametrize("copy", sorted(SPLIT_COPIES))
def test_split_copies_are_drawn_devices(copy):
    deck = (ROOT / "benches" / "split.sp").read_text()
    match = re.search(rf"^xt_{copy} .* w=([\d.]+) l=([\d.]+)$", deck, re.M)
    assert match, f"no copy xt_{copy} in split.sp"
    cell, instance = SPLIT_COPIES[copy]
    assert (float(match.group(1)), float(match.group(2))) == drawn_sizes(cell)[instance]


@pytest.mark.parametrize("element,cell,instance", [
    ("r1", "vga_cell_n", "MR1A"), ("r2a", "vga_cell_n", "MR2A0"),
    ("r1p", "vga_cell_p", "MR1A"), ("r2b", "vga_cell_p", "MR2A"),
])
def test_model_elements_are_drawn_devices(element, cell, instance):
    _, width, length, _ = model_bench.ELEMENTS[element]
    assert (width, length) == drawn_sizes(cell)[instance]


# Units whose drawn size this design has changed: the first cell's output sinks and the
# second cell's tails
@pytest.mark.parametrize("cell_number,group,gate,cell,instance", [
    ("1", "out", "vbn", "vga_cell_n", "MKNa"), ("1", "out", "cm1", "vga_cell_n", "MSNa"),
    ("2", "tail", "vbt", "vga_cell_p", "MTA[1:0]"),
])
def test_model_units_are_drawn_devices(cell_number, group, gate, cell, instance):
    units = [unit for unit in model_bench.UNITS
             if unit[0] == cell_number and unit[1] == group and unit[8] == gate]
    assert len(units) == 1
    assert (units[0][3], units[0][4]) == drawn_sizes(cell)[instance]
