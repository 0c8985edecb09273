import json
from pathlib import Path

import numpy as np
import pytest

from halic import raw
from tests import rawfile

CASES = json.loads((Path(__file__).parent / "cases" / "raw_files.json").read_text())
POINTS = CASES["good"]["points"]
STOP = CASES["good"]["stop"]


def columns(points=POINTS, stop=STOP):
    time = np.linspace(0, stop, points)
    return {"time": time, "v(out)": 1.2 * time / STOP, "i(vdd)": -20e-6 - 1e-6 * np.sin(time * 1e7)}


def good(path, ascii_format=False):
    return rawfile.write(path, columns(), plotname="Transient Analysis",
                         kinds=["time", "voltage", "current"], ascii_format=ascii_format)


@pytest.mark.parametrize("ascii_format", [False, True], ids=["binary", "ascii"])
def test_reads_values_back(tmp_path, ascii_format):
    path = tmp_path / "run.raw"
    good(path, ascii_format)
    plot = raw.read_one(path, stop=STOP)
    expected = columns()
    assert plot.name == "Transient Analysis"
    assert plot.names == ["time", "v(out)", "i(vdd)"]
    assert len(plot) == POINTS
    for name, values in expected.items():
        np.testing.assert_allclose(plot[name], values, rtol=1e-12, atol=1e-18)
    assert plot["V(OUT)"][-1] == pytest.approx(1.2)


def test_two_plots_in_one_file(tmp_path):
    first, second = tmp_path / "a.raw", tmp_path / "b.raw"
    good(first)
    rawfile.write(second, {"i(isweep)": [1e-6, 2e-6, 3e-6], "v(out)": [0.0, 0.6, 1.2]})
    joined = tmp_path / "both.raw"
    joined.write_bytes(first.read_bytes() + second.read_bytes())
    plots = raw.read(joined)
    assert [plot.name for plot in plots] == ["Transient Analysis", "DC transfer characteristic"]
    assert plots[1]["v(out)"][1] == pytest.approx(0.6)
    with pytest.raises(raw.RawError, match="expected one plot"):
        raw.read_one(joined)


def test_unknown_vector(tmp_path):
    path = tmp_path / "run.raw"
    good(path)
    with pytest.raises(raw.RawError, match="no vector v\\(in\\)"):
        raw.read_one(path)["v(in)"]


def test_missing_file(tmp_path):
    with pytest.raises(raw.RawError, match="no such file"):
        raw.read(tmp_path / "absent.raw")


def damaged(path, damage):
    size = good(path)
    blob = path.read_bytes()
    body = blob.index(b"Binary:\n") + len(b"Binary:\n")
    record = 8 * 3
    if damage == "empty":
        path.write_bytes(b"")
    elif damage == "blank":
        path.write_bytes(b"\n\n  \n")
    elif damage == "cut_header":
        path.write_bytes(blob[:body - 20])
    elif damage == "cut_mid_record":
        path.write_bytes(blob[:body + 10 * record + 12])
    elif damage == "cut_on_record":
        path.write_bytes(blob[:body + 10 * record])
    elif damage == "short_run":
        rawfile.write(path, columns(points=POINTS)
                      | {"time": np.linspace(0, 0.8 * STOP, POINTS)},
                      plotname="Transient Analysis", kinds=["time", "voltage", "current"])
    elif damage == "garbled_count":
        path.write_bytes(blob.replace(f"No. Points: {POINTS}".encode(), b"No. Points: 4l"))
    elif damage == "no_points":
        path.write_bytes(blob[:body].replace(f"No. Points: {POINTS}".encode(), b"No. Points: 0"))
    assert size > 0


@pytest.mark.parametrize("case", CASES["bad"], ids=lambda case: case["name"])
def test_refused(tmp_path, case):
    path = tmp_path / "run.raw"
    damaged(path, case["damage"])
    with pytest.raises(raw.RawError, match=case["says"]):
        raw.read(path, stop=STOP)


def test_stop_reached_within_rounding(tmp_path):
    path = tmp_path / "run.raw"
    rawfile.write(path, {"i(isweep)": np.linspace(6e-6, 14e-6 * (1 + 1e-12), 5), "v(out)": np.zeros(5)})
    assert len(raw.read_one(path, stop=14e-6)) == 5


def test_down_sweep_stop(tmp_path):
    path = tmp_path / "run.raw"
    rawfile.write(path, {"i(isweep)": np.linspace(14e-6, 6e-6, 5), "v(out)": np.zeros(5)})
    assert len(raw.read_one(path, stop=6e-6)) == 5
    with pytest.raises(raw.RawError, match="short of its planned end"):
        raw.read_one(path, stop=4e-6)
