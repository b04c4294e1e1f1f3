"""Mirror symmetry of the drawn bootstrapped switch."""

import os

import klayout.db as db
import pytest

from newdip.symmetry import check_mirror, read_case

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYOUT = os.path.join(ROOT, "build", "layout", "newdip_bootstrap.gds")
CASES = os.path.join(ROOT, "tests", "cases")


def test_drawn_switch_is_mirrored_net_for_net():
    assert os.path.isfile(LAYOUT), f"{LAYOUT} is missing: run make layout"
    layout = db.Layout()
    layout.read(LAYOUT)
    problems = check_mirror(layout, layout.cell("newdip_bootstrap"))
    assert problems == []


def test_mirrored_case_passes():
    assert check_mirror(read_case(os.path.join(CASES, "mirror_good.txt"))) == []


@pytest.mark.parametrize("case, words", [
    ("mirror_longer.txt", "metal2 differs"),
    ("mirror_misnamed.txt", "expected 'vinn'"),
    ("mirror_no_via.txt", "via1 differs"),
])
def test_broken_mirror_fails(case, words):
    problems = check_mirror(read_case(os.path.join(CASES, case)))
    print("\n".join(problems))
    assert any(words in problem for problem in problems)
