#!/usr/bin/env python3
"""Schematic netlist check."""

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = ROOT / "tests/cases/netlists"
SETUP = ROOT / "scripts/netgen_setup.tcl"


class Mismatch(Exception):
    pass


def logical_lines(path):
    """The netlist's lines with continuations joined and comments dropped."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise Mismatch(f"{path}: continuation before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_netlist(path, cell):
    """The .subckt ports and the devices of one cell."""
    ports, devices, inside = None, {}, False
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if words[1] == cell:
                if ports is not None:
                    raise Mismatch(f"{path}: {cell} is defined twice")
                ports, inside = words[2:], True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword.startswith("."):
            raise Mismatch(f"{path}: unexpected line inside {cell}: {line}")
        params = {}
        plain = []
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key.lower()] = value
            else:
                plain.append(word)
        if len(plain) < 2:
            raise Mismatch(f"{path}: device line not understood: {line}")
        name = words[0]
        if name in devices:
            raise Mismatch(f"{path}: device {name} appears twice")
        devices[name] = {"nodes": plain[:-1], "model": plain[-1], "params": params}
    if ports is None:
        raise Mismatch(f"{path}: no .subckt {cell}")
    if inside:
        raise Mismatch(f"{path}: .subckt {cell} has no .ends")
    return ports, devices


def compare_devices(cell, reference, built):
    """Names, models, node counts and sizes, device by device."""
    problems = []
    for name in sorted(set(reference) - set(built)):
        problems.append(f"{name} is missing")
    for name in sorted(set(built) - set(reference)):
        problems.append(f"{name} is new")
    for name in sorted(set(reference) & set(built)):
        old, new = reference[name], built[name]
        if old["model"] != new["model"]:
            problems.append(f"{name} model {old['model']} became {new['model']}")
        if len(old["nodes"]) != len(new["nodes"]):
            problems.append(f"{name} has {len(new['nodes'])} terminals, not {len(old['nodes'])}")
        if old["params"] != new["params"]:
            problems.append(f"{name} parameters {old['params']} became {new['params']}")
    if problems:
        raise Mismatch(f"{cell}: " + "; ".join(problems))


def run_netgen(cell, reference_path, built_path, work):
    """Topology comparison through netgen, read from its report."""
    report = work / f"{cell}.netgen"
    log = work / f"{cell}.netgen.log"
    report.unlink(missing_ok=True)
    command = [
        "netgen", "-batch", "lvs",
        f"{built_path} {cell}", f"{reference_path} {cell}",
        str(SETUP), str(report),
    ]
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise Mismatch(f"{cell}: netgen timed out")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise Mismatch(f"{cell}: netgen exited {result.returncode}, see {log}")
    if not report.is_file():
        raise Mismatch(f"{cell}: netgen wrote no report, see {log}")

    # Take the verdict from the last "Final result" and everything after it
    text = report.read_text()
    at = text.rfind("Final result:")
    if at < 0:
        raise Mismatch(f"{cell}: no final result in {report}")
    verdict = [line.strip() for line in text[at + len("Final result:"):].splitlines()]
    verdict = [line for line in verdict if line and line != "."]
    if verdict != ["Circuits match uniquely."]:
        raise Mismatch(f"{cell}: netgen says: {' / '.join(verdict) or 'nothing'} ({report})")
    if "Property errors" in text:
        raise Mismatch(f"{cell}: netgen found property errors ({report})")


def check(cell, built_dir, work):
    reference_path = REFERENCE / f"{cell}.spice"
    built_path = built_dir / f"{cell}.spice"
    for path in (reference_path, built_path):
        if not path.is_file() or path.stat().st_size == 0:
            raise Mismatch(f"{cell}: {path} is missing or empty")

    # Compare the port order
    reference_ports, reference_devices = read_netlist(reference_path, cell)
    built_ports, built_devices = read_netlist(built_path, cell)
    if reference_ports != built_ports:
        raise Mismatch(f"{cell}: ports {' '.join(built_ports)} differ from {' '.join(reference_ports)}")
    print(f"{cell}: port order matches ({len(built_ports)} ports)", flush=True)

    # Compare the devices
    compare_devices(cell, reference_devices, built_devices)
    print(f"{cell}: {len(built_devices)} devices keep their names, models and sizes", flush=True)

    # Compare the topology
    run_netgen(cell, reference_path, built_path, work)
    print(f"{cell}: netgen finds the circuits equal", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--built", default="build/netlist", help="folder of the built netlists")
    parser.add_argument("--work", default="build/check", help="folder for netgen's reports")
    args = parser.parse_args()

    if shutil.which("netgen") is None:
        print("netgen is not installed", file=sys.stderr)
        return 1
    built_dir = (ROOT / args.built).resolve()
    work = (ROOT / args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    passed = failed = 0
    for cell in args.cells:
        try:
            check(cell, built_dir, work)
            passed += 1
        except Mismatch as problem:
            print(f"FAIL {problem}", flush=True)
            failed += 1
    print(f"schematics: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
