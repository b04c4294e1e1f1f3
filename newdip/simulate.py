"""ngspice runs of the command benches."""

import os
import resource
import subprocess
import time
from pathlib import Path

import numpy as np

from .records import RecordError

ROOT = Path(__file__).resolve().parents[1]
FAILURE_MARKS = ("aborted", "timestep too small", "singular matrix", "failed!")


class SimulationError(RuntimeError):
    """An ngspice run that failed or left no usable output."""


def signoff_inputs():
    """Header, netlist and run folder that signoff hands a command bench."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set; run this through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    return header, netlist, folder


def write_spiceinit(folder):
    """Write the kit's .spiceinit with one thread into the folder where ngspice runs."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not kit.is_file():
        raise SimulationError(f"the kit's .spiceinit is missing at {kit}")
    text = kit.read_text().rstrip("\n") + "\n\n* One thread a run\nset num_threads=1\n"
    (Path(folder) / ".spiceinit").write_text(text)


def deck_head(title, header, netlist):
    """Title line, corner header and cells of a deck."""
    return f"{title}\n\n.include \"{header}\"\n.include \"{netlist}\"\n"


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(folder, name, text, outputs=()):
    """Run one deck in batch mode and return its CPU seconds.

    The run fails when ngspice exits non-zero, when its log reports an error, an
    aborted analysis or a failed measure, or when an expected output file is missing.
    """
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text.replace("$ROOT", str(ROOT)))
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    print(f"  {name}: running ngspice", flush=True)
    start_cpu, start_wall = child_cpu_seconds(), time.time()
    # Name the kit and the project for the .spiceinit and the nested includes
    environment = dict(os.environ, PDK="ihp-sg13g2", ROOT=str(ROOT))
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=environment)
    cpu = child_cpu_seconds() - start_cpu
    print(f"  {name}: done in {cpu:.1f} CPU s ({time.time() - start_wall:.1f} s wall)", flush=True)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in log.read_text(errors="replace").splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or any(mark in lowered for mark in FAILURE_MARKS):
            raise SimulationError(f"{name}: {line.strip()} (see {log})")
    for output in outputs:
        if not (folder / output).is_file():
            raise SimulationError(f"{name}: ngspice wrote no {output}, see {log}")
    return cpu


def read_columns(path, columns):
    """Read a wrdata file whose columns come in (time, value) pairs."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * columns:
        raise RecordError(f"{path}: {table.shape[1]} columns, expected {2 * columns}")
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: non-finite value")
    return table[:, 0], [table[:, 2 * k + 1] for k in range(columns)]


def read_prints(path):
    """Values that ngspice printed as 'name = number' in a log."""
    values = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        name, value = parts[0].strip(), parts[1].split()
        if not name or not value or " " in name:
            continue
        try:
            values[name.lower()] = float(value[0])
        except ValueError:
            continue
    return values


def inline_includes(text):
    """Put the project's own included files in place, with $ROOT spelled out.

    ngspice expands $ROOT in an .include path but not inside a .model line, such as the
    d_cosim library of the stage, so project files are inlined before the run.
    """
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and "$ROOT" in fields[1]:
            path = Path(fields[1].strip('"').replace("$ROOT", str(ROOT)))
            if not path.is_file():
                raise SimulationError(f"included file {path} is missing")
            lines.append(f"* {path.relative_to(ROOT)}")
            lines.append(inline_includes(path.read_text()))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)
