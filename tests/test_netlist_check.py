"""Schematic netlist check against planted differences."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "scripts/check_netlists.py"
REFERENCE = ROOT / "tests/cases/netlists/newdip_preamp.spice"


def run_check(built, env=None):
    return subprocess.run(
        [sys.executable, str(CHECK), "newdip_preamp", "--built", str(built), "--work", str(built / "work")],
        capture_output=True, text=True, env=env,
    )


def planted(tmp_path, old, new):
    text = REFERENCE.read_text()
    assert old in text
    (tmp_path / "newdip_preamp.spice").write_text(text.replace(old, new, 1))
    return run_check(tmp_path)


def test_reference_passes(tmp_path):
    shutil.copy(REFERENCE, tmp_path / "newdip_preamp.spice")
    result = run_check(tmp_path)
    assert result.returncode == 0, result.stdout
    assert "netgen finds the circuits equal" in result.stdout


def test_swapped_net_fails(tmp_path):
    result = planted(tmp_path, "XR1 vdd outn", "XR1 vdd outp")
    assert result.returncode == 1
    assert "netgen says" in result.stdout


def test_changed_width_fails(tmp_path):
    result = planted(tmp_path, "XM4 cut pdb vss vss sg13_lv_nmos w=10u", "XM4 cut pdb vss vss sg13_lv_nmos w=9u")
    assert result.returncode == 1
    assert "XM4 parameters" in result.stdout


def test_changed_fingers_fail(tmp_path):
    result = planted(tmp_path, "XM1A drainn inp tail vss sg13_lv_nmos w=36u l=0.35u ng=4 m=1",
                     "XM1A drainn inp tail vss sg13_lv_nmos w=36u l=0.35u ng=2 m=1")
    assert result.returncode == 1
    assert "XM1A parameters" in result.stdout


def test_renamed_device_fails(tmp_path):
    result = planted(tmp_path, "XC2 outn vss", "XC9 outn vss")
    assert result.returncode == 1
    assert "XC2 is missing" in result.stdout


def test_port_order_fails(tmp_path):
    result = planted(tmp_path, ".subckt newdip_preamp inp inn", ".subckt newdip_preamp inn inp")
    assert result.returncode == 1
    assert "ports" in result.stdout


def test_missing_netlist_fails(tmp_path):
    result = run_check(tmp_path)
    assert result.returncode == 1
    assert "missing or empty" in result.stdout


def test_unread_netgen_report_fails(tmp_path):
    shutil.copy(REFERENCE, tmp_path / "newdip_preamp.spice")
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "netgen"
    fake.write_text('#!/bin/sh\necho "no comparison here" > "$6"\n')
    fake.chmod(0o755)
    env = dict(os.environ, PATH=f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    result = run_check(tmp_path, env=env)
    assert result.returncode == 1
    assert "no final result" in result.stdout
