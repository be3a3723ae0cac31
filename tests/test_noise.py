"""Tests of the noise breakdown"""
import shutil
from pathlib import Path

import pytest

from sapct import noise
from sapct.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
DEVICES = CASES / "noise_devices.txt"
NETLISTS = [CASES / "noise_cells.spice", CASES / "noise_run.sp"]
XMIP = "inoise_total.m.xamp.xmip.msky130_fd_pr__pfet_01v8_lvt = 3.0000000000e-06"


def run_folder(folder, devices=None):
    """A run folder with the case files, and another contribution file when given."""
    shutil.copy(NETLISTS[0], folder / "cells.spice")
    shutil.copy(NETLISTS[1], folder / "run.sp")
    (folder / noise.DEVICES_FILE).write_text(DEVICES.read_text() if devices is None else devices)
    return folder


def edited(old, new):
    """The case's contribution file with one line replaced."""
    text = DEVICES.read_text()
    assert old in text
    return text.replace(old, new)


def test_groups_add_as_powers(tmp_path):
    print("noise: group figures of the written case")
    result = noise.read_run(run_folder(tmp_path))
    expected = {"pair": 5.0, "loads": 10.0, "guard": 7.0, "ota": 1.0, "switches": 5.0, "dac": 4.0,
                "bias": 3.0, "resistors": 20.0}
    assert result.total_uv == pytest.approx(25.0, rel=1e-9)
    for group, uv in expected.items():
        print(f"noise: {group} {result.groups[group]:.6f} uV")
        assert result.groups[group] == pytest.approx(uv, rel=1e-9), group
    assert result.share(result.groups["resistors"]) == pytest.approx(64.0, rel=1e-9)
    assert result.share(result.groups["guard"]) == pytest.approx(7.84, rel=1e-9)
    assert result.listed_resistors_uv == pytest.approx(20.0, rel=1e-9)


def test_devices_are_grouped_by_connections_not_names():
    print("noise: groups and nets of single devices")
    result = noise.breakdown(DEVICES, NETLISTS)
    devices = {device.name: device for device in result.devices}
    assert len(devices) == 13
    assert result.devices[0].name == "xamp.x4"
    assert devices["xamp.x4"].uv == pytest.approx(8.0, rel=1e-9)

    # a load named like an input device, and the pair as an extraction writes it
    assert devices["xamp.xmip"].group == "loads"
    assert devices["xamp.x1"].group == "pair"
    assert devices["xamp.x1"].nets == ("tail", "inp", "o1p", "vss")

    # the kick-gated device, its driver and the bleed on ibias
    assert [devices[name].group for name in ("xamp.x5", "xamp.x6", "xamp.x7")] == ["guard"] * 3

    # a nested OTA device that no rule takes, with nets mapped through its ports
    assert devices["xamp.xout.x1"].group == "ota"
    assert devices["xamp.xout.x1"].nets == ("outp", "o1p", "vdd", "vdd")

    # the DAC's own o1p, and a MOS of the testbench outside every block
    assert devices["xdac.xmd1pp"].group == "dac"
    assert devices["xml2"].group == "bias"


def test_transistors_above_the_total_fail(tmp_path):
    print("noise: transistors summing above the total")
    folder = run_folder(tmp_path, edited("inoise_total = 1.2500000000e-05", "inoise_total = 7.0000000000e-06"))
    with pytest.raises(MeasureError, match="above the total"):
        noise.read_run(folder)

    print("noise: transistors equal to the total leave no resistors")
    folder = run_folder(tmp_path, edited("inoise_total = 1.2500000000e-05", "inoise_total = 7.5000000000e-06"))
    assert noise.read_run(folder).groups["resistors"] == pytest.approx(0.0, abs=1e-3)


def test_missing_files_fail(tmp_path):
    print("noise: missing contribution file and netlist")
    with pytest.raises(MeasureError, match="missing"):
        noise.read_run(tmp_path)
    (run_folder(tmp_path) / "cells.spice").unlink()
    with pytest.raises(MeasureError, match="cells.spice is missing"):
        noise.read_run(tmp_path)


@pytest.mark.parametrize("line, message", [
    (XMIP.replace("3.0000000000e-06", "3.0O00000000e-06"), "is not a number"),
    (XMIP.replace("3.0000000000e-06", "nan"), "not a noise figure"),
    (XMIP.replace(" = ", " "), "not a name = value line"),
])
def test_garbled_lines_fail(tmp_path, line, message):
    print(f"noise: garbled line {line!r}")
    with pytest.raises(MeasureError, match=message):
        noise.read_run(run_folder(tmp_path, edited(XMIP, line)))


@pytest.mark.parametrize("line, message", [
    ("inoise_total.q.xbias.xq1.qsky130_fd_pr__npn_05v5 = 1.0e-07", "neither a MOS nor a resistor"),
    ("inoise_total_d.xamp.xd1.d0 = 1.0e-07", "neither a MOS nor a resistor"),
    ("inoise_total.m.xamp.x99.msky130_fd_pr__nfet_01v8 = 1.0e-07", "xamp.x99 is not in the netlists"),
    ("inoise_total.m.xspare.x1.msky130_fd_pr__nfet_01v8 = 1.0e-07", "xspare is not in the netlists"),
    ("inoise_total.m.xamp.x27.x0.msky130_fd_pr__nfet_01v8 = 1.0e-07", "not a MOS"),
])
def test_devices_that_cannot_be_classified_fail(tmp_path, line, message):
    print(f"noise: unclassifiable entry {line.split()[0]}")
    with pytest.raises(MeasureError, match=message):
        noise.read_run(run_folder(tmp_path, DEVICES.read_text() + line + "\n"))


def test_a_run_without_device_entries_fails(tmp_path):
    print("noise: contribution file without devices")
    with pytest.raises(MeasureError, match="pts_per_summary"):
        noise.read_run(run_folder(tmp_path, "inoise_total = 1.2500000000e-05\nnoise_uv = 2.5e+01\n"))
