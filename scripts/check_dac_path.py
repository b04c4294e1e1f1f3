#!/usr/bin/env python3
"""Check the cells between the bit-5 flip-flop and each DAC pin."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from newdip.gates import liberty_outputs, output_drivers, read  # noqa: E402

BIT5_NET = "dpcsn.lsb_match"
PINS = [f"{side}[{index}]" for side in ("dacp", "dacn") for index in range(1, 6)]
SELECTS = {"sg13g2_mux2_1": ("S",), "sg13g2_mux2_2": ("S",), "sg13g2_xor2_1": ("A", "B"), "sg13g2_xnor2_1": ("A", "B")}


def describe(cell):
    return f"{cell.kind} {cell.name}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("liberty")
    parser.add_argument("--pins", nargs="+", default=PINS, help="DAC pins, all ten by default")
    arguments = parser.parse_args()

    netlist = read(arguments.netlist)
    drivers = output_drivers(netlist, liberty_outputs(arguments.liberty))
    failures = 0

    # Find the bit-5 flip-flop and what clocks it
    bit5 = netlist.net(BIT5_NET)
    if bit5 not in drivers or "CLK" not in drivers[bit5][0].pins:
        print(f"dac path: no flip-flop drives {BIT5_NET}")
        print("dac_path_failures = 1")
        return 1
    flop = drivers[bit5][0]
    chain = [describe(flop)]
    clock = drivers.get(flop.pins["CLK"])
    if clock:
        chain.insert(0, describe(clock[0]))
    loads = sum(1 for cell in netlist.cells for pin, net in cell.pins.items() if net == bit5 and cell is not flop)
    print(f"dac path: {BIT5_NET} is {describe(flop)}, clocked through {chain[0] if clock else 'a port'}, {loads} loads")

    # Walk back from each pin to the flip-flop
    for pin in arguments.pins:
        net = netlist.net(pin)
        driver = drivers.get(net)
        if driver is None:
            print(f"dac path: FAIL {pin} has no driving cell")
            failures += 1
            continue
        cell = driver[0]
        path = " -> ".join(chain + [describe(cell), pin])
        if cell.kind not in SELECTS:
            print(f"dac path: FAIL {pin} is driven by {describe(cell)}, not one mux or XOR: {path}")
            failures += 1
        elif not any(cell.pins.get(select) == bit5 for select in SELECTS[cell.kind]):
            inputs = [cell.pins.get(select) for select in SELECTS[cell.kind]]
            print(f"dac path: FAIL {pin} is driven by {describe(cell)}, whose select is {inputs}, not {BIT5_NET}")
            failures += 1
        else:
            print(f"dac path: {pin}: {path}")

    print(f"dac_path_failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
