"""Bootstrapped switch overstress figure."""

import os
import sys

sys.path.insert(0, os.getcwd())
from newdip.overstress import read_ascii_raw, subcircuit_devices, worst_terminal_voltage  # noqa: E402
from newdip.records import RecordError  # noqa: E402

CELL = "newdip_bootstrap"
INSTANCE = "xboot"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("error: SIGNOFF_DIR or SIGNOFF_VDD is not set", file=sys.stderr)
        return 1

    # Read the devices and the waveforms
    try:
        print(f"reading the devices of {CELL}")
        ports, devices = subcircuit_devices(os.path.join(folder, "cells.spice"), CELL)
        print(f"reading the waveforms of {len(devices)} devices")
        vectors = read_ascii_raw(os.path.join(folder, "overstress.raw"))
        worst, device, pair = worst_terminal_voltage(vectors, devices, INSTANCE, ports)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Report the figures
    print(f"worst device {device}, {pair}")
    print(f"terminal_max_v = {worst:.4f}")
    print(f"overstress_v = {worst - float(vdd):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
