import json
from pathlib import Path

import numpy as np
import pytest

from halic import raw, tester, zcd
from tests import rawfile

VDD = 1.2
ROOT = Path(__file__).resolve().parents[1]
GOOD = Path(__file__).parent / "cases" / "tester_tt.json"

# tester bench at tt (extracted core, other blocks schematic), from which the case was trimmed
# by tests/trim_recording.py; the forces at the tout edges, and the trips referred to the source
GOOD_FORCE_UP_UA, GOOD_FORCE_DOWN_UA = 10.4852, 9.4266
GOOD_UP_UA, GOOD_DOWN_UA = 10.5370, 9.4779


def good_columns():
    columns = json.loads(GOOD.read_text())["columns"]
    return {name: np.array(columns[name]) for name in ("time", "v(out)", "v(tout)", "v(itest)")}


def recorded(tmp_path, columns):
    rawfile.write(tmp_path / tester.RECORDING, columns, plotname="Transient Analysis",
                  kinds=["time", "voltage", "voltage", "voltage"])
    return tmp_path


def run(folder, capsys):
    code = tester.main(["measure", "--dir", str(folder), "--vdd", str(VDD)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_good_part(tmp_path, capsys):
    code, out, _ = run(recorded(tmp_path, good_columns()), capsys)
    assert code == 0
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert float(figures["tester_up_ua"]) == pytest.approx(GOOD_UP_UA, abs=1e-3)
    assert float(figures["tester_down_ua"]) == pytest.approx(GOOD_DOWN_UA, abs=1e-3)
    assert float(figures["tester_hyst_ua"]) == pytest.approx(GOOD_UP_UA - GOOD_DOWN_UA, abs=2e-3)
    assert float(figures["tester_force_up_ua"]) == pytest.approx(GOOD_FORCE_UP_UA, abs=1e-3)
    assert float(figures["tester_force_down_ua"]) == pytest.approx(GOOD_FORCE_DOWN_UA, abs=1e-3)


def test_part_that_never_enters_test_mode(tmp_path, capsys):
    columns = good_columns()
    columns["v(out)"][:] = 0.0
    columns["v(tout)"][:] = 0.0
    code, out, err = run(recorded(tmp_path, columns), capsys)
    assert code == 1
    assert "never entered test mode" in err
    assert "tester_up_ua" not in out


def test_tout_stuck_low(tmp_path, capsys):
    columns = good_columns()
    columns["v(out)"] = columns["v(tout)"].copy()
    columns["v(tout)"][:] = 0.0
    code, out, err = run(recorded(tmp_path, columns), capsys)
    assert code == 1
    assert "tout stuck low" in err
    assert out == ""


def test_cut_recording(tmp_path, capsys):
    columns = good_columns()
    kept = columns["time"] < 700e-6
    code, out, err = run(recorded(tmp_path, {name: values[kept] for name, values in columns.items()}),
                         capsys)
    assert code == 1
    assert "short of its planned end" in err
    assert out == ""


def test_swapped_edges_are_refused():
    columns = good_columns()
    columns["v(tout)"] = VDD - columns["v(tout)"]
    with pytest.raises(tester.TesterError, match="falling tout at 225.739 us, outside the down ramp"):
        tester.Procedure().measure(_plot(columns), VDD)


def test_pulse_before_the_ramp_is_refused():
    procedure = tester.Procedure()
    columns = good_columns()
    pulse = procedure.up[0] - np.array([0.6e-6, 0.5e-6, 0.3e-6, 0.2e-6])
    order = np.argsort(np.concatenate((columns["time"], pulse)))
    columns["time"] = np.concatenate((columns["time"], pulse))[order]
    columns["v(out)"] = np.concatenate((columns["v(out)"], np.zeros(4)))[order]
    columns["v(tout)"] = np.concatenate((columns["v(tout)"], [0, VDD, VDD, 0]))[order]
    with pytest.raises(tester.TesterError, match="rising tout at .* outside the up ramp"):
        procedure.measure(_plot(columns), VDD)


def _plot(columns):
    plot = raw.Plot("case", "Transient Analysis", False, list(columns))
    plot.data = {name: np.asarray(values) for name, values in columns.items()}
    return plot


def test_force_is_the_ramp():
    procedure = tester.Procedure()
    start, stop = procedure.up
    assert procedure.force(start) == pytest.approx(tester.RAMP_LOW)
    assert procedure.force(stop) == pytest.approx(tester.RAMP_HIGH)
    rate = (procedure.force(start + 100e-6) - procedure.force(start)) / 100
    assert rate == pytest.approx(tester.RAMP_RATE)
    assert procedure.force(procedure.down[1]) == pytest.approx(tester.RAMP_LOW)


def test_key_follows_the_reset_pulse():
    procedure = tester.Procedure()
    clock = procedure.tclk
    rises = [t1 for (t0, v0), (t1, v1) in zip(clock, clock[1:]) if v1 > v0]
    assert len(rises) == zcd.KEY_BITS
    times, levels = zip(*procedure.tdi)
    bits = [int(np.interp(when, times, levels) > 0.5) for when in rises]
    assert int("".join(map(str, bits)), 2) == zcd.KEY
    reset_times, reset_levels = zip(*procedure.rst_n)
    assert np.interp(0.0, reset_times, reset_levels) == 0.0
    assert np.interp(rises[0] - zcd.CLOCK_PERIOD, reset_times, reset_levels) == 1.0
    assert procedure.up[0] - rises[-1] >= tester.POLE_WAIT


def test_referral_adds_the_source_loading():
    forced = tester.trip.Trips(up=10.48e-6, down=9.43e-6)
    found = tester.referred(forced, (0.60, 0.55))
    # 0.6 V over 10 MOhm less 0.6 V over 100 MOhm is 0.054 uA, and 0.0495 uA at 0.55 V
    assert found.up * 1e6 == pytest.approx(10.534, abs=1e-4)
    assert found.down * 1e6 == pytest.approx(9.4795, abs=1e-4)
    swapped = tester.referred(forced, (0.55, 0.60))
    assert swapped.up * 1e6 == pytest.approx(10.5295, abs=1e-4)
    assert swapped.down * 1e6 == pytest.approx(9.484, abs=1e-4)


def test_referral_needs_the_pin():
    forced = tester.trip.Trips(up=10.48e-6, down=9.43e-6)
    with pytest.raises(tester.TesterError, match="no v\\(itest\\)"):
        tester.referred(forced, None)
    with pytest.raises(tester.TesterError, match="outside any operating point"):
        tester.referred(forced, (0.6, -0.1))


def test_recording_without_the_pin_is_refused(tmp_path, capsys):
    columns = good_columns()
    del columns["v(itest)"]
    rawfile.write(tmp_path / tester.RECORDING, columns, plotname="Transient Analysis",
                  kinds=["time", "voltage", "voltage"])
    code, out, err = run(tmp_path, capsys)
    assert code == 1
    assert "cannot be referred" in err
    assert out == ""
