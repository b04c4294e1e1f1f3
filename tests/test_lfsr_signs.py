"""Dither signs of the model against the logic's in Icarus."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from newdip.model import lfsr_signs

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["tb/lfsr_signs_tb.sv", "rtl/newdip_sar.sv", "rtl/newdip_dpcsn.sv", "rtl/newdip_dac_select.sv",
           "rtl/newdip_lfsr.sv", "rtl/newdip_clock_gate.sv"]
CONVERSIONS = 300
LINE = re.compile(r"^conversion (\d+) code (\d+) code_new (\d+) sign (-?\d+)$")


@pytest.fixture(scope="module")
def logic_signs(tmp_path_factory):
    """Applied dither of every conversion after a reset, from the RTL in Icarus."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    folder = tmp_path_factory.mktemp("lfsr_signs")
    program = folder / "signs.vvp"
    print("signs: compiling the RTL's sign bench")
    subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(ROOT / s) for s in SOURCES], check=True)
    print(f"signs: running {CONVERSIONS} conversions in Icarus")
    result = subprocess.run(["vvp", "-n", str(program), f"+conversions={CONVERSIONS}"], check=True,
                            capture_output=True, text=True)
    signs = []
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        if match:
            number, _, _, sign = (int(group) for group in match.groups())
            if number != len(signs):
                pytest.fail(f"conversion {number} printed out of order")
            signs.append(sign)
    if len(signs) != CONVERSIONS:
        pytest.fail(f"the bench printed {len(signs)} conversions, expected {CONVERSIONS}")
    return np.array(signs)


def test_model_signs_follow_the_logic_from_reset(logic_signs):
    assert set(logic_signs) == {-1, 1}
    assert list(lfsr_signs(CONVERSIONS)) == list(logic_signs)


def test_signs_one_step_off_differ(logic_signs):
    late = lfsr_signs(CONVERSIONS, skip=1)
    early = np.concatenate([[1 if 0x4A5B >> 14 & 1 else -1], lfsr_signs(CONVERSIONS - 1)])
    assert np.count_nonzero(late != logic_signs) > CONVERSIONS // 4
    assert np.count_nonzero(early != logic_signs) > CONVERSIONS // 4
