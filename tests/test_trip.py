import json
from pathlib import Path

import numpy as np
import pytest

from halic import trip
from tests import rawfile

CASES = json.loads((Path(__file__).parent / "cases" / "trip_sweeps.json").read_text())
VDD = CASES["vdd"]
LEVEL = VDD / 2
SPAN = tuple(CASES["span"])


def sweep(direction, edges, starts_high=False, stop=None):
    low, high = SPAN
    if stop is not None:
        high = stop
    count = int(round((high - low) / CASES["step"])) + 1
    current = np.linspace(low, high, count)
    if direction == "down":
        current = current[::-1]
    progress = np.abs(current - current[0])
    output = np.full(len(current), VDD if starts_high else 0.0)
    state_high = starts_high
    for edge in sorted(edges, key=lambda where: abs(where - current[0])):
        step = 1 / (1 + np.exp(np.clip((abs(edge - current[0]) - progress) / CASES["width"], -500, 500)))
        output += (-VDD if state_high else VDD) * step
        state_high = not state_high
    return current, output


def good_sweeps(case):
    made = {
        "up": sweep("up", [case["up"]]),
        "down": sweep("down", [case["down"]], starts_high=True),
    }
    return [made[direction] for direction in case["order"]]


@pytest.mark.parametrize("case", CASES["good"], ids=lambda case: case["name"])
def test_known_trips(case):
    first, second = good_sweeps(case)
    found = trip.trips(first, second, LEVEL, SPAN)
    assert found.up == pytest.approx(case["up"], abs=0.5e-9)
    assert found.down == pytest.approx(case["down"], abs=0.5e-9)
    assert found.hysteresis == pytest.approx(case["up"] - case["down"], abs=1e-9)
    assert found.centre == pytest.approx((case["up"] + case["down"]) / 2, abs=1e-9)


def test_figures_in_microamps():
    figures = trip.figures(trip.Trips(up=10.5e-6, down=9.7e-6))
    assert figures["trip_up_ua"] == pytest.approx(10.5)
    assert figures["trip_down_ua"] == pytest.approx(9.7)
    assert figures["hyst_ua"] == pytest.approx(0.8)
    assert figures["centre_ua"] == pytest.approx(10.1)
    assert figures["centre_err_ua"] == pytest.approx(0.1)


@pytest.mark.parametrize("case", CASES["bad"], ids=lambda case: case["name"])
def test_refused_sweeps(case):
    spec = case["sweep"]
    bad = sweep(spec["direction"], spec["edges"], spec.get("starts_high", False), spec.get("stop"))
    other_direction = "down" if spec["direction"] == "up" else "up"
    other = sweep(other_direction, [10e-6], starts_high=other_direction == "down")
    with pytest.raises(trip.TripError, match=case["says"]):
        trip.trips(bad, other, LEVEL, SPAN)
    with pytest.raises(trip.TripError, match=case["says"]):
        trip.trips(other, bad, LEVEL, SPAN)


def test_two_up_sweeps_refused():
    up = sweep("up", [10.4e-6])
    with pytest.raises(trip.TripError, match="two up sweeps"):
        trip.trips(up, up, LEVEL, SPAN)


def test_non_monotonic_sweep_refused():
    current, output = sweep("up", [10.4e-6])
    current[100], current[101] = current[101], current[100]
    with pytest.raises(trip.TripError, match="monotonic"):
        trip.sweep_trip(current, output, LEVEL, SPAN)


def test_raw_files_either_order(tmp_path):
    case = CASES["good"][2]
    for name, (current, output) in (("up.raw", sweep("up", [case["up"]])),
                                    ("down.raw", sweep("down", [case["down"]], starts_high=True))):
        rawfile.write(tmp_path / name, {"i(isweep)": current, "v(out)": output})
    for order in (("up.raw", "down.raw"), ("down.raw", "up.raw")):
        found = trip.from_raw(tmp_path / order[0], tmp_path / order[1], "v(out)", LEVEL, SPAN)
        assert found.up == pytest.approx(case["up"], abs=0.5e-9)
        assert found.down == pytest.approx(case["down"], abs=0.5e-9)


def test_command_prints_figures(tmp_path, capsys):
    rawfile.write(tmp_path / "up.raw", dict(zip(("i(isweep)", "v(out)"), sweep("up", [10.43e-6]))))
    rawfile.write(tmp_path / "down.raw",
                  dict(zip(("i(isweep)", "v(out)"), sweep("down", [9.61e-6], starts_high=True))))
    assert trip.main(["up.raw", "down.raw", "--dir", str(tmp_path), "--level", str(LEVEL)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["hyst_ua"]) == pytest.approx(0.82, abs=1e-3)
    assert float(printed["centre_err_ua"]) == pytest.approx(0.02, abs=1e-3)


def test_command_fails_on_missing_file(tmp_path):
    rawfile.write(tmp_path / "up.raw", dict(zip(("i(isweep)", "v(out)"), sweep("up", [10.43e-6]))))
    assert trip.main(["up.raw", "down.raw", "--dir", str(tmp_path), "--level", str(LEVEL)]) == 1


def test_command_fails_on_empty_file(tmp_path):
    rawfile.write(tmp_path / "up.raw", dict(zip(("i(isweep)", "v(out)"), sweep("up", [10.43e-6]))))
    (tmp_path / "down.raw").write_bytes(b"")
    assert trip.main(["up.raw", "down.raw", "--dir", str(tmp_path), "--level", str(LEVEL)]) == 1


def write_pair(folder, prefix, up, down):
    rawfile.write(folder / f"{prefix}up.raw", dict(zip(("i(isweep)", "v(out)"), sweep("up", [up]))))
    rawfile.write(folder / f"{prefix}down.raw",
                  dict(zip(("i(isweep)", "v(out)"), sweep("down", [down], starts_high=True))))


@pytest.mark.parametrize("test_up, test_down, expected", [
    (10.50e-6, 9.70e-6, 0.09),      # falling trip moves most
    (10.55e-6, 9.62e-6, 0.12),      # rising trip moves most
])
def test_shift_between_pairs(tmp_path, capsys, test_up, test_down, expected):
    write_pair(tmp_path, "normal_", 10.43e-6, 9.61e-6)
    write_pair(tmp_path, "test_", test_up, test_down)
    files = ["normal_up.raw", "normal_down.raw", "test_down.raw", "test_up.raw"]
    assert trip.main(files + ["--dir", str(tmp_path), "--level", str(LEVEL)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["shift_ua"]) == pytest.approx(expected, abs=1e-3)
    assert float(printed["normal_trip_up_ua"]) == pytest.approx(10.43, abs=1e-3)
    assert float(printed["test_trip_down_ua"]) == pytest.approx(test_down * 1e6, abs=1e-3)


def test_shift_is_symmetric():
    normal = trip.Trips(up=10.4e-6, down=9.6e-6)
    test = trip.Trips(up=10.3e-6, down=9.8e-6)
    assert trip.shift(normal, test) == pytest.approx(0.2)
    assert trip.shift(test, normal) == pytest.approx(0.2)


def test_three_files_refused(tmp_path):
    with pytest.raises(SystemExit):
        trip.main(["a.raw", "b.raw", "c.raw", "--dir", str(tmp_path), "--level", "0.6"])
