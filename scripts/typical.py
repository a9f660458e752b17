#!/usr/bin/env python3
# Benches at the typical corner

import argparse
import fnmatch
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

from config_files import InputError, tables

ROW = re.compile(r"^row (\S+), (.*)$")
STATUS = re.compile(r"^(met|missed|not measured)\b")
TRAILER = re.compile(r"^exit (-?\d+)$")
CLOSING = "Not a sign-off."


def read_config(config, root):
    """Return the design's name and its stretch rows, following includes."""
    found = tables(config, root)
    name = found[-1].get("name", Path(config).name.removesuffix(".toml"))
    stretch = {row["name"] for data in found for row in data.get("spec", []) if row.get("stretch")}
    return name, stretch


def read_pending(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    return [line.split()[0] for line in lines if line.strip() and not line.startswith("#")]


def is_pending(design, row, keys):
    for key in keys:
        parts = key.split(":")
        if len(parts) not in (2, 3) or parts[1] != "spec":
            continue
        name_matches = fnmatch.fnmatchcase(design, parts[0]) or design.startswith(parts[0] + "-")
        if name_matches and (len(parts) == 2 or fnmatch.fnmatchcase(row, parts[2])):
            return True
    return False


def classify(text, returncode, stretch):
    """Return the gating rows missed, the stretch rows missed and what voids the run."""
    lines = text.splitlines()
    rows = {}
    for line in lines:
        match = ROW.match(line)
        if match:
            status = STATUS.match(match.group(2))
            rows[match.group(1)] = status.group(1) if status else match.group(2)

    # Find what voids the run
    reasons = []
    if returncode not in (0, 1):
        reasons.append(f"signoff exited {returncode}")
    if not any(line.startswith(CLOSING) for line in lines):
        reasons.append("the output has no closing line")
    if not rows:
        reasons.append("no row was judged")
    for name, status in rows.items():
        if status not in ("met", "missed"):
            reasons.append(f"row {name} {status}")

    # Check the exit code against the rows
    missed = [name for name, status in rows.items() if status == "missed" and name not in stretch]
    goals = [name for name, status in rows.items() if status == "missed" and name in stretch]
    if returncode == 0 and missed:
        reasons.append(f"signoff exited 0 with {', '.join(missed)} missed")
    if returncode == 1 and not missed and not reasons:
        reasons.append("signoff exited 1 with every row met")
    return missed, goals, reasons


def run_bench(command, config, bench, jobs, out):
    arguments = shlex.split(command) + ["sim", str(config), bench, "--corner", "tt",
                                        "--samples", "0", "--out", str(out / bench)]
    if jobs:
        arguments += ["-j", str(jobs)]
    try:
        process = subprocess.Popen(arguments, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True)
    except OSError as error:
        text = f"cannot start {arguments[0]}: {error.strerror}\n"
        print(text, end="", flush=True)
        return text, 127
    text = ""
    for line in process.stdout:
        print(line, end="", flush=True)
        text += line
    return text, process.wait()


def read_log(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    trailer = TRAILER.match(lines[-1]) if lines else None
    if not trailer:
        raise InputError(f"{path} does not end with the line 'exit N'")
    return "\n".join(lines[:-1]) + "\n", int(trailer.group(1))


def summary(results):
    missed = [bench for bench, missed, _ in results if missed]
    failed = [bench for bench, _, reasons in results if reasons]
    return (f"typical: missed rows in {', '.join(missed) or 'none'}; "
            f"failed runs in {', '.join(failed) or 'none'}")


def main():
    parser = argparse.ArgumentParser(description="Run benches at tt and sort missed rows from failed runs")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--config", default="signoff/frictiongain.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--out", default="build/signoff/typical")
    parser.add_argument("--jobs", type=int, default=0)
    parser.add_argument("--signoff", default=os.environ.get("SIGNOFF", "signoff"))
    parser.add_argument("--logs", action="store_true", help="read the logs of the last run instead of running")
    options = parser.parse_args()

    root = Path.cwd()
    out = Path(options.out)
    try:
        design, stretch = read_config(options.config, root)
        pending = read_pending(options.pending)
    except InputError as error:
        print(f"typical: {error}", file=sys.stderr)
        return 2

    results = []
    unlisted = []
    for bench in options.benches:
        log = out / f"{bench}.log"

        # Run the bench, or read its log
        if options.logs:
            try:
                text, returncode = read_log(log)
            except InputError as error:
                text, returncode = f"{error}\n", None
        else:
            print(f"bench {bench} at tt", flush=True)
            out.mkdir(parents=True, exist_ok=True)
            text, returncode = run_bench(options.signoff, options.config, bench, options.jobs, out)
            log.write_text(f"{text}exit {returncode}\n")

        # Judge it
        if returncode is None:
            missed, goals, reasons = [], [], [text.strip()]
        else:
            missed, goals, reasons = classify(text, returncode, stretch)
        for reason in reasons:
            print(f"{bench}: run failed: {reason}")
        for row in goals:
            print(f"{bench}: row {row} missed, a stretch row that gates nothing")
        for row in missed:
            if is_pending(design, row, pending):
                print(f"{bench}: row {row} missed, standing in {options.pending}")
            else:
                print(f"{bench}: row {row} missed and not in {options.pending}")
                unlisted.append(row)
        results.append((bench, missed, reasons))

    print(summary(results))
    failed = any(reasons for _, _, reasons in results)
    return 1 if failed or unlisted else 0


if __name__ == "__main__":
    sys.exit(main())
