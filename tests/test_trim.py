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


def write_pass(folder, name, sweeps, start=None, stop=None, step=None, output=None,
               directions=("up", "down")):
    """Up and down sweeps of one pass, one segment for each {code, up, down} in sweeps (trips in uA)."""
    full_span = name == "untrimmed"
    step = step or CASE["untrimmed_step_ua" if full_span else "fine_step_ua"]
    if start is None:
        start = 6.0 if full_span else min(sweep["down"] for sweep in sweeps) - CASE["margin_ua"]
    if stop is None:
        stop = 14.0 if full_span else max(sweep["up"] for sweep in sweeps) + CASE["margin_ua"]
    current = (start + step * np.arange(int((stop - start) / step + 1e-6) + 1)) * UA
    for direction in directions:
        scale = current if direction == "up" else current[::-1]
        columns = {"i(i-sweep)": [], "v(out)": [], "v(trim_code)": []}
        for sweep in sweeps:
            out = edge(scale, sweep[direction] * UA) if output is None else output(scale)
            columns["i(i-sweep)"].append(scale)
            columns["v(out)"].append(out)
            columns["v(trim_code)"].append(np.full(len(scale), float(sweep["code"])))
        rawfile.write(Path(folder) / f"{name}_{direction}.raw",
                      {key: np.concatenate(value) for key, value in columns.items()})


def write_run(folder, run=None, skip=()):
    for name, sweeps in (run or CASE["run"]).items():
        if name not in skip:
            write_pass(folder, name, sweeps)


def figures(folder, temperature=27.0):
    return trim.trim_figures(*trim.read_run(folder, LEVEL, temperature))


def candidate_run(centres, first=39, untrimmed_code=40, applied=None):
    """A run whose untrimmed centre gives untrimmed_code, with candidates from first centred as given."""
    run = copy.deepcopy(CASE["run"])
    untrimmed = 10.0 - (untrimmed_code - 32) * trim.LSB_UA
    run["untrimmed"] = [{"code": 32, "up": untrimmed + 0.54, "down": untrimmed - 0.54}]
    run["candidates"] = [{"code": first + offset, "up": centre + 0.54, "down": centre - 0.54}
                         for offset, centre in enumerate(centres)]
    for name in trim.DRIFT_PASSES:
        run[name] = [{"code": untrimmed_code if applied is None else applied, "up": 10.54, "down": 9.46}]
    return run


# KNOWN ANSWER

def test_known_run(tmp_path):
    write_run(tmp_path)
    found = figures(tmp_path)
    for name, value in CASE["figures"].items():
        assert found[name] == pytest.approx(value, abs=2e-5), name
    assert found["untrimmed_up_ua"] == pytest.approx(10.51, abs=2e-5)
    assert found["trimmed_down_ua"] == pytest.approx(9.467, abs=2e-5)
    assert found["cold_hyst_ua"] == pytest.approx(1.0043, abs=2e-5)


def test_main_prints_figures(tmp_path, capsys):
    write_run(tmp_path)
    assert trim.main(["--dir", str(tmp_path), "--vdd", str(VDD), "--temp", "27"]) == 0
    printed = capsys.readouterr().out
    assert "code = 33\n" in printed
    assert "trimmed_err_ua = 0.00735\n" in printed


def test_main_fails_on_a_refused_run(tmp_path, capsys):
    write_run(tmp_path, skip=("hot",))
    assert trim.main(["--dir", str(tmp_path), "--vdd", str(VDD), "--temp", "27"]) == 1
    assert "hot_up.raw: no such file" in capsys.readouterr().err


# CODE PICKS

@pytest.mark.parametrize("centre, code", [(9.97, 33), (10.03, 31), (10.0, 32), (9.0, 57),
                                          (8.0, 63), (12.0, 0)])
def test_centring_code(centre, code):
    assert trim.centring_codes(centre * UA) == [code]


@pytest.mark.parametrize("centre, codes", [(9.70, [39, 40]), (10.02, [31, 32]), (9.7001, [39]),
                                           (9.6999, [40])])
def test_centring_code_at_half_an_lsb(centre, codes):
    assert trim.centring_codes(centre * UA) == codes


@pytest.mark.parametrize("centres, code", [((9.99, 10.03, 10.07), 39),
                                           ((9.93, 9.97, 10.01), 41),
                                           ((9.96, 10.01, 10.04), 40)],
                         ids=["low nearest", "high nearest", "middle nearest"])
def test_nearest_candidate(tmp_path, centres, code):
    write_run(tmp_path, candidate_run(centres, applied=code))
    found = figures(tmp_path)
    assert found["code"] == code
    assert found["trimmed_centre_ua"] == pytest.approx(centres[code - 39], abs=2e-5)
    assert found["code_step_ua"] == pytest.approx((centres[2] - centres[0]) / 2, abs=2e-5)


@pytest.mark.parametrize("code", [39, 40])
def test_tie_takes_either_code(tmp_path, code):
    write_run(tmp_path, candidate_run((9.98, 10.02, 10.06), applied=code))
    found = figures(tmp_path)
    assert found["code"] == code
    assert abs(found["trimmed_err_ua"]) == pytest.approx(0.02, abs=2e-5)


def test_untrimmed_centre_at_half_an_lsb_takes_either_code(tmp_path):
    run = candidate_run((9.96, 10.0, 10.04), untrimmed_code=40)
    run["untrimmed"] = [{"code": 32, "up": 10.23, "down": 9.17}]
    write_run(tmp_path, run)
    assert figures(tmp_path)["code"] == 40


def test_clamped_candidates(tmp_path):
    run = candidate_run((10.04, 10.08), first=0, untrimmed_code=0)
    run["untrimmed"] = [{"code": 32, "up": 11.9, "down": 10.9}]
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

@pytest.mark.parametrize("name", ["untrimmed_down", "candidates_up", "candidates_down", "hot_up"])
def test_missing_raw_refused(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / f"{name}.raw").unlink()
    with pytest.raises(trim.TrimError, match="no such file"):
        figures(tmp_path)


def test_garbled_raw_refused(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "candidates_up.raw"
    path.write_bytes(path.read_bytes()[:-200])
    with pytest.raises(trim.TrimError, match="cut short"):
        figures(tmp_path)


def test_sweep_without_crossing_refused(tmp_path):
    write_run(tmp_path)
    write_pass(tmp_path, "cold", CASE["run"]["cold"], output=lambda scale: np.zeros(len(scale)))
    with pytest.raises(trim.TrimError, match="cold up sweep at code 33: no crossing"):
        figures(tmp_path)


def test_deck_code_that_disagrees_refused(tmp_path):
    write_run(tmp_path, candidate_run((9.96, 10.01, 10.04), applied=41))
    with pytest.raises(trim.TrimError, match="drift sweeps at code 41, but the code nearest 10 uA is 40"):
        figures(tmp_path)


def test_drift_sweeps_at_two_codes_refused(tmp_path):
    run = copy.deepcopy(CASE["run"])
    run["hot"][0]["code"] = 34
    write_run(tmp_path, run)
    with pytest.raises(trim.TrimError, match="drift sweeps at codes 33, 34"):
        figures(tmp_path)


def test_candidates_off_the_centring_code_refused(tmp_path):
    run = copy.deepcopy(CASE["run"])
    run["untrimmed"][0].update(up=10.61, down=9.53)
    write_run(tmp_path, run)
    with pytest.raises(trim.TrimError, match="swept codes 32, 33, 34, but the untrimmed centre 10.0700 uA gives 30"):
        figures(tmp_path)


def test_missing_candidate_refused(tmp_path):
    run = copy.deepcopy(CASE["run"])
    del run["candidates"][2]
    write_run(tmp_path, run)
    with pytest.raises(trim.TrimError, match="swept codes 32, 33, but"):
        figures(tmp_path)


def test_sweep_starting_inside_the_band_refused(tmp_path):
    write_run(tmp_path)
    write_pass(tmp_path, "candidates", CASE["run"]["candidates"], start=9.48, directions=("up",))
    with pytest.raises(trim.TrimError, match="candidates at code 32: the up sweep starts at 9.4800 uA, "
                                             "not below the falling trip"):
        figures(tmp_path)
    write_run(tmp_path)
    write_pass(tmp_path, "hot", CASE["run"]["hot"], stop=10.4, directions=("down",))
    with pytest.raises(trim.TrimError, match="hot at code 33: the down sweep starts at 10.39.. uA, "
                                             "not above the rising trip"):
        figures(tmp_path)


def test_swapped_sweeps_refused(tmp_path):
    write_run(tmp_path)
    up, down = tmp_path / "cold_up.raw", tmp_path / "cold_down.raw"
    blob = up.read_bytes()
    up.write_bytes(down.read_bytes())
    down.write_bytes(blob)
    with pytest.raises(trim.TrimError, match="cold up sweep at code 33 runs down"):
        figures(tmp_path)


@pytest.mark.parametrize("name, step", [("candidates", 0.01), ("cold", 0.01), ("untrimmed", 0.04)])
def test_coarse_sweep_refused(tmp_path, name, step):
    write_run(tmp_path)
    write_pass(tmp_path, name, CASE["run"][name], step=step)
    with pytest.raises(trim.TrimError, match=f"{name} up sweep at code .*: step .* coarser than"):
        figures(tmp_path)


def test_untrimmed_sweep_short_of_its_span_refused(tmp_path):
    write_run(tmp_path)
    write_pass(tmp_path, "untrimmed", CASE["run"]["untrimmed"], start=8.0)
    with pytest.raises(trim.TrimError, match="untrimmed up sweep at code 32: up sweep covers"):
        figures(tmp_path)


def test_up_and_down_at_other_codes_refused(tmp_path):
    write_run(tmp_path)
    moved = copy.deepcopy(CASE["run"]["candidates"])
    moved[2]["code"] = 35
    write_pass(tmp_path, "candidates", moved, directions=("up",))
    with pytest.raises(trim.TrimError, match=r"up sweeps are at codes \[32, 33, 35\] and the down sweeps at "
                                             r"\[32, 33, 34\]"):
        figures(tmp_path)


def test_code_that_comes_back_refused(tmp_path):
    run = copy.deepcopy(CASE["run"])
    run["candidates"].append(dict(run["candidates"][0]))
    write_run(tmp_path, run)
    with pytest.raises(trim.TrimError, match="a code comes back"):
        figures(tmp_path)


def test_code_between_codes_refused(tmp_path):
    run = copy.deepcopy(CASE["run"])
    run["cold"][0]["code"] = 33.5
    write_run(tmp_path, run)
    with pytest.raises(trim.TrimError, match="not a code"):
        figures(tmp_path)
