import json
from pathlib import Path

import numpy as np
import pytest

from halic import raw, tester, trip, zcd
from tests import rawfile

VDD = 1.2
CASES = Path(__file__).parent / "cases"

# tester_trim at tt (extracted core, other blocks schematic), the part with iref 2.6 uA; its two
# recordings were trimmed by tests/trim_recording.py
HIGH_UNTRIMMED_UA = 10.3646
HIGH_CODE = 23
HIGH_TRIMMED_UA = 9.9929


def columns(name):
    data = json.loads((CASES / f"trim_high_{name}.json").read_text())["columns"]
    return {key: np.array(values) for key, values in data.items()}


def plot(data):
    result = raw.Plot("case", "Transient Analysis", False, list(data))
    result.data = {name: np.asarray(values) for name, values in data.items()}
    return result


class RecordedBench:
    """Plays recordings back in place of ngspice, in the order the trim step asks for them."""

    def __init__(self, *recordings):
        self.recordings = list(recordings)
        self.procedures = []
        self.cpu = 0.0
        self.retries = []

    def measure(self, name, title, procedure, iref_ua):
        self.procedures.append(procedure)
        return procedure.measure(plot(self.recordings.pop(0)), VDD)


class FixedBench:
    """Gives fixed forced trips in uA and pin voltages, one pair per run."""

    def __init__(self, *trips):
        self.trips = list(trips)
        self.procedures = []

    def measure(self, name, title, procedure, iref_ua):
        self.procedures.append(procedure)
        up, down = self.trips.pop(0)
        return trip.Trips(up=up * 1e-6, down=down * 1e-6), (0.5, 0.5)


# LOAD REFERRAL: 0.5 V over 10 MOhm less 0.5 V over 100 MOhm
PIN_SHIFT_UA = 0.045


# CODE

def test_code_centres_the_part():
    assert tester.code_for(10.40, 32) == 22
    assert tester.code_for(9.60, 32) == 42
    assert tester.code_for(10.0, 32) == 32
    assert tester.code_for(10.0, 20) == 20
    assert tester.code_for(9.97, 32) == 33
    assert tester.code_for(10.0199, 32) == 32


def test_code_at_the_ends_of_the_range():
    assert tester.code_for(10.0 + 32 * 0.04, 32) == 0
    assert tester.code_for(10.0 - 31 * 0.04, 32) == 63


@pytest.mark.parametrize("centre", [10.0 + 33 * 0.04, 10.0 - 32 * 0.04, 12.0, 7.0])
def test_code_out_of_range_is_refused(centre):
    with pytest.raises(tester.TesterError, match="outside 0 to 63"):
        tester.code_for(centre, 32)


def test_code_of_no_number_is_refused():
    with pytest.raises(tester.TesterError, match="not a number"):
        tester.code_for(float("nan"), 32)


# PROCEDURE

def clocked_bits(procedure):
    rises = [end for (start, low), (end, high) in zip(procedure.tclk, procedure.tclk[1:]) if high > low]
    times, levels = zip(*procedure.tdi)
    return "".join(str(int(np.interp(when, times, levels) > 0.5)) for when in rises)


def test_load_follows_the_key():
    procedure = tester.Procedure(code=0b101100)
    assert clocked_bits(procedure) == "10110010" + "10110101" + "101100"
    assert procedure.loaded() < procedure.up[0]


def test_fused_run_shifts_the_key_alone():
    procedure = tester.search_procedure()
    assert clocked_bits(procedure) == format(zcd.KEY, "08b")
    assert procedure.loaded() is None


@pytest.mark.parametrize("code", [-1, 64])
def test_procedure_refuses_a_code_out_of_range(code):
    with pytest.raises(tester.TesterError, match="outside 0 to 63"):
        tester.Procedure(code=code)


def test_search_covers_the_trim_range():
    procedure = tester.search_procedure()
    assert procedure.force(procedure.up[0]) == pytest.approx(9.0)
    assert procedure.force(procedure.up[1]) == pytest.approx(12.0)
    assert procedure.force(procedure.down[0]) == pytest.approx(11.0)
    assert procedure.force(procedure.down[1]) == pytest.approx(8.0)
    rate = (procedure.force(procedure.up[0] + 10e-6) - procedure.force(procedure.up[0])) / 10
    assert rate == pytest.approx(tester.SEARCH_RATE)


def test_ramps_start_from_outside_the_band():
    procedure = tester.search_procedure()
    (high_start, high_end, high), (low_start, low_end, low) = procedure.probes
    assert (high, low) == (1, -1)
    assert procedure.force(high_end - 1e-9) == pytest.approx(tester.PROBE_HIGH)
    assert procedure.force(low_end - 1e-9) == pytest.approx(tester.PROBE_LOW)
    assert low_end < procedure.up[0]


def test_trimmed_windows_follow_the_code_step():
    forced = trip.Trips(up=10.40e-6, down=9.35e-6)
    procedure = tester.trimmed_procedure(forced, 32, 22)
    # ten codes down at 0.04 uA
    assert procedure.force(procedure.up[0]) == pytest.approx(10.0 - 0.2)
    assert procedure.force(procedure.up[1]) == pytest.approx(10.0 + 0.2)
    assert procedure.force(procedure.down[0]) == pytest.approx(8.95 + 0.2)
    assert procedure.force(procedure.down[1]) == pytest.approx(8.95 - 0.2)
    assert procedure.code == 22
    raised = tester.trimmed_procedure(forced, 32, 40)
    assert raised.force(raised.up[0]) == pytest.approx(10.72 - 0.2)


# LOAD CHECK

def test_load_that_moved_the_centre_is_taken():
    before = trip.Trips(up=10.90e-6, down=9.84e-6)
    after = trip.Trips(up=10.49e-6, down=9.43e-6)
    tester.check_load(before, after, 32, 22)


def test_load_that_left_the_centre_is_refused():
    before = trip.Trips(up=10.90e-6, down=9.84e-6)
    with pytest.raises(tester.TesterError, match="did not take effect"):
        tester.check_load(before, before, 32, 22)


def test_load_that_moved_the_wrong_way_is_refused():
    before = trip.Trips(up=10.90e-6, down=9.84e-6)
    after = trip.Trips(up=11.30e-6, down=10.24e-6)
    with pytest.raises(tester.TesterError, match="\\+0.400 uA against -0.400 uA"):
        tester.check_load(before, after, 32, 22)


def test_load_that_moved_twice_as_far_is_refused():
    before = trip.Trips(up=10.90e-6, down=9.84e-6)
    after = trip.Trips(up=10.10e-6, down=9.04e-6)
    with pytest.raises(tester.TesterError, match="did not take effect"):
        tester.check_load(before, after, 32, 22)


# TRIM STEP ON RECORDINGS

def test_recorded_part_is_trimmed():
    bench = RecordedBench(columns("fused"), columns("trimmed"))
    results = tester.trim_part(bench, "high", 2.6)
    assert results["high_untrimmed_ua"] == pytest.approx(HIGH_UNTRIMMED_UA, abs=1e-3)
    assert results["high_code"] == HIGH_CODE
    assert results["high_trimmed_ua"] == pytest.approx(HIGH_TRIMMED_UA, abs=1e-3)
    first, second = bench.procedures
    assert first.code is None and second.code == HIGH_CODE


def test_refused_load_is_an_error():
    # the second run shows the fused part again, so its trips lie outside the trimmed windows
    bench = RecordedBench(columns("fused"), columns("fused"))
    with pytest.raises(tester.TesterError, match="high part with code 23 loaded"):
        tester.trim_part(bench, "high", 2.6)


def test_load_that_drops_test_mode_is_an_error():
    data = columns("trimmed")
    data["v(tout)"][:] = 0.0
    bench = RecordedBench(columns("fused"), data)
    with pytest.raises(tester.TesterError, match="after the trim load: test mode is off"):
        tester.trim_part(bench, "high", 2.6)


def test_unchanged_trips_after_the_load_are_an_error():
    bench = FixedBench((10.90, 9.84), (10.90, 9.84))
    with pytest.raises(tester.TesterError, match="did not take effect"):
        tester.trim_part(bench, "high", 2.6)


def test_part_beyond_the_trim_range_is_refused():
    bench = FixedBench((12.00, 11.00))
    with pytest.raises(tester.TesterError, match="outside 0 to 63"):
        tester.trim_part(bench, "high", 2.6)
    assert len(bench.procedures) == 1


def test_fixed_trips_give_the_known_figures():
    # centre 10.37 forced, 10.415 referred: ten codes down, and 0.4 uA less at the second run
    bench = FixedBench((10.90, 9.84), (10.50, 9.44))
    results = tester.trim_part(bench, "high", 2.6)
    assert results["high_untrimmed_ua"] == pytest.approx(10.37 + PIN_SHIFT_UA, abs=1e-6)
    assert results["high_code"] == 22
    assert results["high_trimmed_ua"] == pytest.approx(9.97 + PIN_SHIFT_UA, abs=1e-6)
    assert results["high_trimmed_hyst_ua"] == pytest.approx(1.06, abs=1e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_part_is_reported(order):
    # after the referral the high part ends 0.015 uA low (code 22), the low part 0.040 uA
    # high (code 52)
    runs = [[(10.90, 9.84), (10.48, 9.40)], [(9.70, 8.64), (10.54, 9.45)]]
    names = [("high", 2.6), ("low", 2.4)]
    bench = FixedBench(*runs[order[0]], *runs[order[1]])
    results = tester.trim(bench, [names[order[0]], names[order[1]]])
    assert (results["high_code"], results["low_code"]) == (22, 52)
    assert results["high_trimmed_ua"] == pytest.approx(9.985, abs=1e-6)
    assert results["low_trimmed_ua"] == pytest.approx(10.040, abs=1e-6)
    assert results["trim_err_ua"] == pytest.approx(0.040, abs=1e-6)


# INPUTS

def test_trim_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert tester.main(["trim"]) == 1
    assert "runs inside signoff" in capsys.readouterr().err


def test_cut_recording_is_refused(tmp_path):
    data = columns("trimmed")
    kept = data["time"] < 40e-6
    rawfile.write(tmp_path / tester.RECORDING, {name: values[kept] for name, values in data.items()},
                  plotname="Transient Analysis", kinds=["time", "voltage", "voltage", "voltage"])
    procedure = tester.trimmed_procedure(trip.Trips(up=10.865e-6, down=9.761e-6), 32, HIGH_CODE)
    with pytest.raises(raw.RawError, match="short of its planned end"):
        tester.read(procedure, tmp_path, VDD)


def test_garbled_recording_is_refused(tmp_path):
    (tmp_path / tester.RECORDING).write_bytes(b"Title: run\nPlotname: Transient\x00\x17garbage")
    with pytest.raises(raw.RawError):
        tester.read(tester.search_procedure(), tmp_path, VDD)
