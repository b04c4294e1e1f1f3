"""Device terminal voltages."""

import numpy as np
import pytest

from newdip.overstress import read_ascii_raw, subcircuit_devices, worst_terminal_voltage
from newdip.records import RecordError

NETLIST = """\
.subckt other a b
XM1 a b a a sg13_lv_nmos w=1u l=0.13u
.ends
.subckt cell in out gate
+ vdd vss
XMA out gate in vss sg13_lv_nmos w=1u l=0.13u
XMB out
+ in vdd vdd sg13_lv_pmos w=1u l=0.13u
XC1 out vss cap_cmim w=1u l=1u
.ends
"""


def raw_text(names, rows):
    header = [
        "Title: test",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows)}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Values:")
    body = []
    for point, row in enumerate(rows):
        body.append(f" {point}\t{row[0]:.6e}")
        body += [f"\t{value:.6e}" for value in row[1:]]
    return "\n".join(header + body) + "\n"


def test_devices_of_one_subcircuit(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    ports, devices = subcircuit_devices(path, "cell")
    assert ports == ["in", "out", "gate", "vdd", "vss"]
    assert devices == [("XMA", "out", "gate", "in"), ("XMB", "out", "in", "vdd")]


def test_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    with pytest.raises(RecordError):
        subcircuit_devices(path, "nokit_cell")
    with pytest.raises(RecordError):
        subcircuit_devices(tmp_path / "absent.spice", "cell")


def test_worst_voltage_in_both_orders(tmp_path):
    names = ["time", "v(in)", "v(out)", "v(gate)", "v(vdd)", "v(xdut.inner)"]
    rows = [[0.0, 0.2, 0.1, 0.0, 1.2, 0.0], [1e-9, 0.2, 0.1, 1.9, 1.2, 0.0]]
    path = tmp_path / "run.raw"
    path.write_text(raw_text(names, rows))
    vectors = read_ascii_raw(path)
    ports = ["in", "out", "gate", "vdd", "vss"]

    # Pick the larger of two devices, listed either way round
    first = ("XMA", "out", "gate", "in")
    second = ("XMB", "out", "in", "vdd")
    for devices in ([first, second], [second, first]):
        worst, device, pair = worst_terminal_voltage(vectors, devices, "xdut", ports)
        assert worst == pytest.approx(1.8)
        assert (device, pair) == ("XMA", "gate-drain")

    # Read an inner node through the instance name
    inner = [("XMC", "inner", "vdd", "inner")]
    worst, _, _ = worst_terminal_voltage(vectors, inner, "xdut", ports)
    assert worst == pytest.approx(1.2)


def test_unsaved_node_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text(raw_text(["time", "v(in)"], [[0.0, 0.1]]))
    vectors = read_ascii_raw(path)
    with pytest.raises(RecordError):
        worst_terminal_voltage(vectors, [("XMA", "out", "gate", "in")], "xdut", ["in"])


def test_truncated_raw_fails(tmp_path):
    text = raw_text(["time", "v(in)"], [[0.0, 0.1], [1e-9, 0.2]])
    path = tmp_path / "run.raw"
    path.write_text(text[: text.rindex("\t")])
    with pytest.raises(RecordError):
        read_ascii_raw(path)
    path.write_text(text.replace("Values:", "Numbers:"))
    with pytest.raises(RecordError):
        read_ascii_raw(path)
