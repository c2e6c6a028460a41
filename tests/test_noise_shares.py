import importlib.util
from pathlib import Path

import pytest

from measure import MeasureError

SCRIPT = Path(__file__).parent.parent / "runs" / "noise_shares.py"
spec = importlib.util.spec_from_file_location("noise_shares", SCRIPT)
noise_shares = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_shares)

TOTALS = """onoise_total = 2.0000000000e-03
onoise_total.m.xdut.xcore.x1.msky130_fd_pr__pfet_01v8 = 1.2000000000e-03
onoise_total.m.xdut.xcore.x1.msky130_fd_pr__pfet_01v8.id = 1.1000000000e-03
onoise_total.m.xdut.xcore.x1.msky130_fd_pr__pfet_01v8.1overf = 4.0000000000e-04
onoise_total.r.xdut.xshaper.xr1.rbody = 1.0000000000e-03
onoise_total.m.xdut.xcore.x1.msky130_fd_pr__pfet_01v8.rbdb = 1.0000000000e-05
onoise_total.m.xdut.xcsa.xmld.msky130_fd_pr__pfet_01v8 = 6.0000000000e-04
onoise_total.r.xdut.xshaper.xr1.rhead = 1.0000000000e-04
onoise_total.r.xdut.xshaper.xr1.rhead_1overf = 3.0000000000e-05
onoise_total.r.xdut.xshaper.xr1.rhead_thermal = 9.0000000000e-05
"""


def test_groups_of_known_devices():
    assert noise_shares.group_of("m.xdut.xcore.x1.msky130_fd_pr__pfet_01v8") == "csa_core"
    assert noise_shares.group_of("r.xdut.xshaper.xr1.rbody") == "r1"
    assert noise_shares.group_of("r.xdut.xshaper.xr1b.rbody") == "after_cr"
    assert noise_shares.group_of("m.xdut.xshaper.xa0p.msky130_fd_pr__pfet_01v8_lvt") == "cr_amplifier"
    assert noise_shares.group_of("m.xdut.xshaper.xmpz.msky130_fd_pr__pfet_01v8_lvt") == "rest"
    assert noise_shares.group_of("m.xdut.xcsa.xmsk.msky130_fd_pr__nfet_01v8") == "fold_sink"
    assert noise_shares.group_of("m.xdut.xcsa.xmld.msky130_fd_pr__pfet_01v8") == "load"
    assert noise_shares.group_of("r.xdut.xcsa.xrcpf.rbody") == "load"
    assert noise_shares.group_of("m.xdut.xcsa.xmcas.msky130_fd_pr__nfet_01v8") == "rest"
    assert noise_shares.group_of("m.xdut.xarming.xin_s.msky130_fd_pr__pfet_01v8_lvt") == "rest"


def test_totals_count_each_device_once(tmp_path):
    path = tmp_path / "noise_totals.txt"
    path.write_text(TOTALS)
    total, devices, flicker = noise_shares.read_totals(path)
    assert total == pytest.approx(2e-3)
    assert len(devices) == 4
    assert sum(devices.values()) == pytest.approx((1.2e-3) ** 2 + (1e-3) ** 2 + (0.6e-3) ** 2 + (0.1e-3) ** 2)
    assert flicker == pytest.approx((0.4e-3) ** 2 + (0.03e-3) ** 2)


def test_missing_or_empty_totals_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        noise_shares.read_totals(tmp_path / "noise_totals.txt")
    (tmp_path / "noise_totals.txt").write_text("no totals here\n")
    with pytest.raises(MeasureError, match="no noise totals"):
        noise_shares.read_totals(tmp_path / "noise_totals.txt")
