#==============================================================================
# test_kit.py : kit file lookup and the LEF rule's kit guard
#==============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
from kit import KitError, kit_file


#------------------------------------------------------------------------------
# kit_file
#------------------------------------------------------------------------------

def test_magicrc_found(monkeypatch):
    monkeypatch.delenv("PDK", raising=False)
    path = kit_file("magicrc")
    assert path.is_file() and path.name == "sky130A.magicrc"


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="'nokit' is not supported"):
        kit_file("magicrc", "nokit")


def test_unknown_file_fails():
    with pytest.raises(KitError, match="no kit file is known as 'nofile'"):
        kit_file("nofile", "sky130A")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit_file("magicrc", "sky130A")


def test_command_line_unknown_kit_fails():
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "kit.py"), "magicrc", "nokit"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "nokit" in result.stderr


#------------------------------------------------------------------------------
# Makefile
#------------------------------------------------------------------------------

def test_make_lef_names_unknown_kit(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path)
    for folder in ("layout", "cells"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))

    # Flags of an outer make would leak into this one, so drop them
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}

    # Every cell is on the GDS list; one cell is drawn for the LEF rule
    listed = subprocess.run(["make", "--eval", "gds-list: ; @echo $(GDS)", "gds-list"], cwd=tmp_path, env=env,
                            capture_output=True, text=True)
    assert listed.returncode == 0, listed.stderr
    assert sorted(Path(name).name for name in listed.stdout.split()) == \
        sorted(path.with_suffix(".gds").name for path in ROOT.glob("cells/*/oprix_dcvsl__*.cdl"))
    gds = subprocess.run(["make", "build/gds/oprix_dcvsl__d2s_1.gds"], cwd=tmp_path, env=env, capture_output=True,
                         text=True)
    assert gds.returncode == 0, gds.stderr

    # make echoes the recipe with the kit name in it, so look for the message on stderr only
    lef = subprocess.run(["make", "build/lef/oprix_dcvsl__d2s_1.lef", "PDK=nokit"], cwd=tmp_path, env=env,
                         capture_output=True, text=True)
    assert lef.returncode != 0
    assert "nokit" in lef.stderr
    assert not list((tmp_path / "build" / "lef").glob("*.lef"))


def test_script_without_arguments_prints_usage():
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "kit.py")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "usage: kit.py FILE [PDK]" in result.stderr
