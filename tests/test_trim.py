import copy
import json
from pathlib import Path

import numpy as np
import pytest

from halic import trim
from tests import rawfile

CASE = json.loads((Path(__file__).parent / "cases" / "trim_run.json").read_text())
VDD = CASE["vdd"]
LEVEL = VDD / 2
UA = 1e-6


def edge(current, where):
    return VDD * np.clip((current - where) / (CASE["ramp_ua"] * UA) + 0.5, 0, 1)


def write_pass(folder, name, code, up, down, start=None, stop=None, step=None, output=None,
               directions=("up", "down")):
    """An up and a down sweep of one pass, trips in uA."""
    coarse = name == "coarse"
    step = step or CASE["coarse_step_ua" if coarse else "fine_step_ua"]
    start = (6.0 if coarse else down - CASE["margin_ua"]) if start is None else start
    stop = (14.0 if coarse else up + CASE["margin_ua"]) if stop is None else stop
    current = (start + step * np.arange(int((stop - start) / step + 1e-6) + 1)) * UA
    for direction, where, scale in (("up", up, current), ("down", down, current[::-1])):
        if direction not in directions:
            continue
        out = edge(scale, where * UA) if output is None else output(scale)
        rawfile.write(Path(folder) / f"{name}_{direction}.raw",
                      {"i(i-sweep)": scale, "v(out)": out, "v(trim_code)": np.full(len(scale), float(code))})


def write_run(folder, run=None, skip=()):
    for name, sweep in (run or CASE["run"]).items():
        if name not in skip:
            write_pass(folder, name, **sweep)


def figures(folder, temperature=27.0):
    return trim.trim_figures(trim.read_run(folder, LEVEL, temperature))


def shifted(run, names, by_ua):
    """The run with the trips of the named passes moved by by_ua."""
    moved = copy.deepcopy(run)
    for name in names:
        moved[name]["up"] += by_ua
        moved[name]["down"] += by_ua
    return moved


# KNOWN ANSWER

def test_known_run(tmp_path):
    write_run(tmp_path)
    found = figures(tmp_path)
    for name, value in CASE["figures"].items():
        assert found[name] == pytest.approx(value, abs=2e-5), name
    assert found["untrimmed_up_ua"] == pytest.approx(10.5075, abs=2e-5)
    assert found["trimmed_down_ua"] == pytest.approx(9.467, abs=2e-5)
    assert found["cold_hyst_ua"] == pytest.approx(1.0043, abs=2e-5)


def test_main_prints_figures(tmp_path, capsys):
    write_run(tmp_path)
    assert trim.main(["--dir", str(tmp_path), "--vdd", str(VDD), "--temp", "27"]) == 0
    printed = capsys.readouterr().out
    assert "code = 33\n" in printed
    assert "trimmed_err_ua = 0.00735\n" in printed


# CODE PICKS

@pytest.mark.parametrize("centre, code", [(9.97, 33), (10.03, 31), (10.0, 32), (9.0, 57),
                                          (8.0, 63), (12.0, 0)])
def test_centring_code(centre, code):
    assert trim.centring_code(centre * UA) == code


def candidate_run(centres):
    """A run whose untrimmed centre gives code 40, with the candidates centred as given."""
    run = copy.deepcopy(CASE["run"])
    untrimmed = 10.0 - 8 * trim.LSB_UA
    for name in ("coarse", "untrimmed"):
        run[name].update(up=untrimmed + 0.54, down=untrimmed - 0.54)
    for offset, name in enumerate(trim.CANDIDATES):
        run[name] = {"code": 39 + offset, "up": centres[offset] + 0.54, "down": centres[offset] - 0.54}
    return run


@pytest.mark.parametrize("centres, code", [((9.99, 10.03, 10.07), 39),
                                           ((9.93, 9.97, 10.01), 41),
                                           ((9.96, 10.01, 10.04), 40)],
                         ids=["low nearest", "high nearest", "middle nearest"])
def test_nearest_candidate(tmp_path, centres, code):
    run = candidate_run(centres)
    for name in trim.DRIFT_PASSES:
        run[name] = {"code": code, "up": 10.54, "down": 9.46}
    write_run(tmp_path, run)
    found = figures(tmp_path)
    assert found["code"] == code
    assert found["trimmed_centre_ua"] == pytest.approx(centres[code - 39], abs=2e-5)


def test_pick_follows_the_deck_digits():
    # meas keeps seven digits, so the middle code's trips read as the low code's, a tie
    mid = trim.Pair(40, trim.trip.Trips(up=10.5200004e-6, down=9.5200004e-6), 5e-9)
    low = trim.Pair(39, trim.trip.Trips(up=10.52e-6, down=9.52e-6), 5e-9)
    high = trim.Pair(41, trim.trip.Trips(up=10.60e-6, down=9.52e-6), 5e-9)
    assert trim.best_candidate({"low": low, "mid": mid, "high": high}) == "mid"


def test_clamped_candidates(tmp_path):
    run = copy.deepcopy(CASE["run"])
    for name in ("coarse", "untrimmed"):
        run[name].update(up=11.9, down=10.9)
    run["low"] = {"code": 0, "up": 10.64, "down": 9.64}
    run["mid"] = {"code": 0, "up": 10.64, "down": 9.64}
    run["high"] = {"code": 1, "up": 10.68, "down": 9.68}
    for name in trim.DRIFT_PASSES:
        run[name] = {"code": 0, "up": 10.6, "down": 9.6}
    write_run(tmp_path, run)
    found = figures(tmp_path)
    assert found["code"] == 0
    assert found["code_step_ua"] == pytest.approx(0.04, abs=2e-5)


# CORNER TEMPERATURE

def test_cold_corner_takes_the_trimmed_pair(tmp_path):
    write_run(tmp_path, skip=("cold",))
    found = figures(tmp_path, temperature=-40.0)
    assert found["cold_centre_ua"] == pytest.approx(found["trimmed_centre_ua"])
    assert found["cold_drift_ua"] == 0
    assert found["hot_drift_ua"] == pytest.approx(-0.07, abs=2e-5)


def test_missing_cold_pass_refused_at_another_temperature(tmp_path):
    write_run(tmp_path, skip=("cold",))
    with pytest.raises(trim.TrimError, match="cold_up.raw: no such file"):
        figures(tmp_path)


# REFUSALS

@pytest.mark.parametrize("name", ["coarse_down", "untrimmed_up", "high_down", "hot_up"])
def test_missing_raw_refused(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / f"{name}.raw").unlink()
    with pytest.raises(trim.TrimError, match="no such file"):
        figures(tmp_path)


def test_garbled_raw_refused(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "mid_up.raw"
    path.write_bytes(path.read_bytes()[:-200])
    with pytest.raises(trim.TrimError, match="cut short"):
        figures(tmp_path)


def test_sweep_without_crossing_refused(tmp_path):
    write_run(tmp_path)
    write_pass(tmp_path, "low", 32, 10.5075, 9.4325, output=lambda scale: np.zeros(len(scale)))
    with pytest.raises(trim.TrimError, match="low up sweep: no crossing"):
        figures(tmp_path)


def test_deck_code_that_disagrees_refused(tmp_path):
    run = copy.deepcopy(CASE["run"])
    run["hot"]["code"] = 34
    write_run(tmp_path, run)
    with pytest.raises(trim.TrimError, match="hot sweeps at code 34, but the code nearest 10 uA is 33"):
        figures(tmp_path)


def test_candidates_off_the_centring_code_refused(tmp_path):
    write_run(tmp_path, shifted(CASE["run"], ("coarse", "untrimmed"), 0.1))
    with pytest.raises(trim.TrimError, match="the low sweeps are at code 32"):
        figures(tmp_path)


def test_sweep_starting_inside_the_band_refused(tmp_path):
    write_run(tmp_path)
    write_pass(tmp_path, "mid", 33, 10.5477, 9.467, start=9.5, directions=("up",))
    with pytest.raises(trim.TrimError, match="mid: the up sweep starts at 9.5000 uA, not below"):
        figures(tmp_path)
    write_run(tmp_path)
    write_pass(tmp_path, "mid", 33, 10.5477, 9.467, stop=10.5, directions=("down",))
    with pytest.raises(trim.TrimError, match="mid: the down sweep starts at 10.4970 uA, not above"):
        figures(tmp_path)


def test_swapped_sweeps_refused(tmp_path):
    write_run(tmp_path)
    up, down = tmp_path / "cold_up.raw", tmp_path / "cold_down.raw"
    blob = up.read_bytes()
    up.write_bytes(down.read_bytes())
    down.write_bytes(blob)
    with pytest.raises(trim.TrimError, match="cold: the up sweep runs down"):
        figures(tmp_path)


def test_coarse_fine_sweep_refused(tmp_path):
    write_run(tmp_path)
    write_pass(tmp_path, "untrimmed", 32, 10.5075, 9.4325, step=0.01)
    with pytest.raises(trim.TrimError, match="coarser than"):
        figures(tmp_path)


def test_fine_trip_far_from_the_coarse_one_refused(tmp_path):
    run = copy.deepcopy(CASE["run"])
    run["coarse"]["up"] = 10.6
    write_run(tmp_path, run)
    with pytest.raises(trim.TrimError, match="untrimmed up trip 10.5075 uA lies more than a coarse step"):
        figures(tmp_path)


def test_pair_at_two_codes_refused(tmp_path):
    write_run(tmp_path)
    write_pass(tmp_path, "high", 35, 10.5855, 9.5041, directions=("up",))
    with pytest.raises(trim.TrimError, match="up sweep is at code 35 and the down sweep at 34"):
        figures(tmp_path)


def test_code_between_codes_refused(tmp_path):
    write_run(tmp_path)
    write_pass(tmp_path, "mid", 33.5, 10.5477, 9.467)
    with pytest.raises(trim.TrimError, match="not one code"):
        figures(tmp_path)
