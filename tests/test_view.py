from pathlib import Path

import pytest

import synth
from measure import MeasureError, view

CASES = Path(__file__).parent / "cases"


def test_picture_of_a_good_run(tmp_path):
    folder = tmp_path / "spec" / "channel" / "tt_1v80_27C"
    folder.mkdir(parents=True)
    synth.make(CASES / "channel_good.json", folder)
    png = tmp_path / "view.png"
    assert view.main([str(tmp_path), "tt_1v80_27C", str(png)]) == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_supply_of_each_corner():
    assert view.corner_vdd("tt_1v80_27C") == 1.8
    assert view.corner_vdd("ss_1v62_85C") == 1.62
    assert view.corner_vdd("ff_1v98_m20C") == 1.98


def test_unknown_corner_fails():
    with pytest.raises(MeasureError, match="tt_1v00_0C"):
        view.corner_vdd("tt_1v00_0C")


def test_missing_runs_fail(tmp_path):
    assert view.main([str(tmp_path), "tt_1v80_27C", str(tmp_path / "view.png")]) == 1
    assert not (tmp_path / "view.png").exists()


def test_run_cut_short_fails(tmp_path):
    folder = tmp_path / "spec" / "channel" / "tt_1v80_27C"
    folder.mkdir(parents=True)
    synth.make(CASES / "channel_cut_50ns.json", folder)
    with pytest.raises(MeasureError, match="stopped short"):
        view.draw(folder, 1.8, tmp_path / "view.png")
