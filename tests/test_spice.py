"""Kit runner tests."""

from pathlib import Path

import pytest

from pirlane import spice

MODELS = "libs.tech/ngspice/models"

RC_DECK = """* rc divider
V1 a 0 2
R1 a b 1k
R2 b 0 3k
.control
set num_threads=1
op
echo "vb = $&v(b)"
echo "ib = $&i(V1)"
.endc
.end
"""


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return tmp_path / "ihp-sg13g2"


# corner header

def test_header_of_slow_corner(fake_kit):
    lines = spice.header("ss").splitlines()
    models = fake_kit / MODELS
    assert lines == [
        f".lib {models}/cornerMOSlv.lib mos_ss",
        f".lib {models}/cornerMOShv.lib mos_ss",
        f".lib {models}/cornerRES.lib res_wcs",
        f".lib {models}/cornerCAP.lib cap_wcs",
        f".lib {models}/cornerHBT.lib hbt_wcs",
        f".lib {models}/cornerDIO.lib dio_ss",
        ".temp 125",
        ".param vdd=2.375",
        ".param vddl=1.14",
    ]


@pytest.mark.parametrize("corner, passives", [("tt", "typ"), ("ff", "bcs")])
def test_header_passive_corners(fake_kit, corner, passives):
    text = spice.header(corner)
    for library in ("res", "cap", "hbt"):
        assert f" {library}_{passives}\n" in text


def test_header_takes_temperature(fake_kit):
    assert ".temp -40\n" in spice.header("ss", temp=-40)
    assert ".temp 27\n" in spice.header("ff", temp=27)


def test_header_refuses_unknown_corner_or_kit(fake_kit, monkeypatch):
    with pytest.raises(KeyError):
        spice.header("sf")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RuntimeError):
        spice.header("tt")
    monkeypatch.setenv("PDK_ROOT", str(fake_kit / "absent"))
    with pytest.raises(RuntimeError):
        spice.header("tt")


# printed figures

def test_figures_known_answer():
    text = "note: start\nvb = 1.5\n  ft = 2.5e+10 \nvb = -3e-3\nid = 4 mA\nratio = 0.25 %\n"
    assert spice.figures(text) == {"vb": -3e-3, "ft": 2.5e10}


def test_figures_of_nothing_is_empty():
    assert spice.figures("Circuit: sweep\nNo. of Data Rows : 1\n") == {}


# include expansion

def test_inline_expands_relative_includes_once(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "leaf.spice").write_text(".subckt leaf a b\nR1 a b 1k\n.ends\n")
    (tmp_path / "cells" / "top.spice").write_text(
        ".include leaf.spice\n.include 'leaf.spice'\n.subckt top a\nX1 a 0 leaf\n.ends\n")
    (tmp_path / "deck.sp").write_text(
        "* deck\n.include cells/top.spice\n.include /kit/models.lib\nXt n top\n")
    text = spice.inline(tmp_path / "deck.sp")
    assert text.count(".subckt leaf") == 1
    assert text.count(".subckt top") == 1
    assert ".include /kit/models.lib" in text
    assert text.index(".subckt leaf") < text.index(".subckt top") < text.index("Xt n top")


def test_inline_refuses_missing_include(tmp_path):
    (tmp_path / "deck.sp").write_text("* deck\n.include absent.spice\n")
    with pytest.raises(FileNotFoundError):
        spice.inline(tmp_path / "deck.sp")


# ngspice runs with the kit's init file

def test_run_known_answer(tmp_path):
    found = spice.figures(spice.run(RC_DECK, tmp_path / "rc"))
    assert found["vb"] == pytest.approx(1.5)
    assert found["ib"] == pytest.approx(-0.5e-3)
    assert (tmp_path / "rc" / "run.log").is_file()
    assert (tmp_path / "rc" / ".spiceinit").is_file()


@pytest.mark.parametrize("edit", [
    ("R2 b 0 3k", "X2 b 0 absent_cell"),
    ("op", "meas op vmax max v(b)"),
    ("op\n", "tran 1n 1u\nmeas tran late when v(b)=5\n"),
], ids=["undefined_subckt", "wrong_analysis", "failed_measure"])
def test_run_refuses_failed_simulation(tmp_path, edit):
    with pytest.raises(RuntimeError):
        spice.run(RC_DECK.replace(*edit), tmp_path / "bad")


def test_leaf_cells_are_project_cells():
    cells = spice.leaf_cells()
    assert cells
    for path in cells:
        assert path.parent == spice.ROOT / "ip"
        assert path.suffix == ".spice"
        assert path.stem != "pll"
