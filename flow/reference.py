"""DPCSN against the conventional adder"""

import os
import re
import shutil
import sys
from pathlib import Path

from bench import fail, run

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ["FLOW_HOME"])
TOPS = ("newdip_dpcsn", "newdip_dpcsn_adder")


def main():
    work = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "flow-reference").resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # Check that the reference selects the DPCSN's codes
    # The DPCSN's own bench runs on the reference, with only the module's name changed.
    print("reference: running the DPCSN bench on the adder", flush=True)
    bench = (ROOT / "tb" / "dpcsn_tb.sv").read_text()
    if "newdip_dpcsn dut" not in bench:
        fail("tb/dpcsn_tb.sv no longer instantiates newdip_dpcsn as dut")
    (work / "adder_tb.sv").write_text(bench.replace("newdip_dpcsn dut", "newdip_dpcsn_adder dut"))
    run(["iverilog", "-g2012", "-o", str(work / "adder.vvp"), str(work / "adder_tb.sv"),
         str(ROOT / "tests" / "cases" / "flow" / "newdip_dpcsn_adder.sv")], work / "iverilog.log")
    text = run(["vvp", "-n", str(work / "adder.vvp")], work / "adder_tb.log")
    failures = re.findall(r"^dpcsn_failures = (\d+)$", text, re.MULTILINE)
    if failures != ["0"]:
        fail(f"the adder fails the DPCSN bench, see {work / 'adder_tb.log'}")

    # Synthesise each in the stock flow and time it at slow
    delays = {}
    for top in TOPS:
        print(f"reference: synthesising {top}", flush=True)
        run(["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={ROOT}/flow/reference.mk",
             f"WORK_HOME={work}", f"DESIGN_NAME={top}", "synth"], work / f"synth_{top}.log")
        netlist = work / "results" / "ihp-sg13g2" / top / "base" / "1_2_yosys.v"
        env = dict(os.environ, NEWDIP_TOP=top, NEWDIP_NETLIST=str(netlist))
        print(f"reference: timing {top} at slow", flush=True)
        text = run(["sta", "-no_init", "-exit", str(ROOT / "flow" / "reference.tcl")],
                   work / f"timing_{top}.log", env)
        found = re.findall(rf"^{top}_decision_to_dac_ns = (\S+)$", text, re.MULTILINE)
        if not found:
            fail(f"OpenSTA printed no delay for {top}, see {work / f'timing_{top}.log'}")
        delays[top] = float(found[-1])

    # Print both and their ratio
    for top in TOPS:
        print(f"{top}_decision_to_dac_ns = {delays[top]:.3f}")
    print(f"dpcsn_to_adder_ratio = {delays['newdip_dpcsn'] / delays['newdip_dpcsn_adder']:.2f}")


if __name__ == "__main__":
    main()
