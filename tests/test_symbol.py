# Top-level symbol

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem/xschemrc"


def subckt_ports(path, name):
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise AssertionError(f"{path} has no .subckt {name}")


def test_symbol_pins_follow_the_top_level(tmp_path):
    assert shutil.which("xschem"), "xschem is not installed"
    assert XSCHEMRC.is_file(), f"{XSCHEMRC} is missing"
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    print("netlist a sheet that places the frictiongain symbol")
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC),
               "--tcl", f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{ROOT / 'xschem'}",
               "-o", str(tmp_path), "-N", "use.spice", str(CASES / "frictiongain_symbol_use.sch")]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    netlist = (tmp_path / "use.spice").read_text()
    instances = [line.split() for line in netlist.splitlines() if re.match(r"^x1\s", line)]
    assert len(instances) == 1, netlist
    nodes = instances[0][1:-1]
    assert instances[0][-1] == "frictiongain"

    # The sheet names each net after the port it meets, in lower case, with VSS on 0
    ports = subckt_ports(ROOT / "spice" / "frictiongain.spice", "frictiongain")
    expected = ["0" if port == "VSS" else "ib" if port == "IBIAS" else port.lower()
                for port in ports]
    assert nodes == expected
