import numpy as np
import pytest

from halic import measure, raw, waves
from tests import rawfile

VDD = 1.2


def pwl(time, points):
    times, values = zip(*points)
    return np.interp(time, times, values)


def delay_case(first_rising, up_delay, down_delay):
    time = np.linspace(0, 400e-9, 8001)
    low, high = (8.0, 12.0) if first_rising else (12.0, 8.0)
    wave = pwl(time, [(0, low), (99.5e-9, low), (100.5e-9, high), (299.5e-9, high), (300.5e-9, low), (1, low)])
    first_delay, second_delay = (up_delay, down_delay) if first_rising else (down_delay, up_delay)
    start = 0.0 if first_rising else VDD
    end = VDD - start
    out = pwl(time, [(0, start), (100e-9 + first_delay - 0.1e-9, start), (100e-9 + first_delay + 0.1e-9, end),
                     (300e-9 + second_delay - 0.1e-9, end), (300e-9 + second_delay + 0.1e-9, start), (1, start)])
    return time, wave, out


@pytest.mark.parametrize("first_rising", [True, False], ids=["rising first", "falling first"])
@pytest.mark.parametrize("up_delay, down_delay", [(10e-9, 15e-9), (15e-9, 10e-9)])
def test_delays(first_rising, up_delay, down_delay, tmp_path):
    time, wave, out = delay_case(first_rising, up_delay, down_delay)
    rawfile.write(tmp_path / "delay.raw", {"time": time, "v(iwave)": wave, "v(out)": out},
                  plotname="Transient Analysis", kinds=["time", "voltage", "voltage"])
    figures = measure.delay_figures(raw.read_one(tmp_path / "delay.raw"), VDD)
    assert figures["up_ns"] == pytest.approx(up_delay * 1e9, abs=0.05)
    assert figures["down_ns"] == pytest.approx(down_delay * 1e9, abs=0.05)
    assert figures["worst_ns"] == pytest.approx(15.0, abs=0.05)


def test_missing_edge_refused():
    time, wave, out = delay_case(True, 10e-9, 15e-9)
    out = np.where(time > 200e-9, VDD, out)
    with pytest.raises(measure.MeasureError, match="no falling output edge"):
        measure.edge_delays(time, wave, out, 10.0, VDD / 2)


def test_wrong_way_refused():
    time, wave, _ = delay_case(True, 10e-9, 15e-9)
    out = pwl(time, [(0, VDD), (110e-9, VDD), (110.2e-9, 0), (315e-9, 0), (315.2e-9, VDD), (1, VDD)])
    with pytest.raises(measure.MeasureError, match="wrong way"):
        measure.edge_delays(time, wave, out, 10.0, VDD / 2)


def test_extra_edge_refused():
    time, wave, out = delay_case(True, 10e-9, 15e-9)
    glitch = (time > 150e-9) & (time < 160e-9)
    out = np.where(glitch, 0.0, out)
    with pytest.raises(measure.MeasureError, match="3 output edges"):
        measure.edge_delays(time, wave, out, 10.0, VDD / 2)


def supply_plot(tmp_path, first, second):
    time = np.linspace(0, 4e-6, 4001)
    drawn = np.where(time < 2e-6, first, second) * 1e-6
    iref = np.full(len(time), 2.5e-6)
    rawfile.write(tmp_path / "supply.raw",
                  {"time": time, "i(vmeter_vdd)": drawn + iref, "i(vmeter_iref)": iref},
                  plotname="Transient Analysis", kinds=["time", "current", "current"])
    return raw.read_one(tmp_path / "supply.raw")


@pytest.mark.parametrize("first, second", [(27.5, 40.0), (40.0, 27.5)])
def test_supply_worst_of_both(tmp_path, first, second):
    plot = supply_plot(tmp_path, first, second)
    figures = measure.supply_figures(plot, {"idd_low_ua": (1e-6, 1.9e-6), "idd_high_ua": (3e-6, 3.9e-6)})
    assert figures["idd_low_ua"] == pytest.approx(first, rel=1e-6)
    assert figures["idd_high_ua"] == pytest.approx(second, rel=1e-6)
    assert figures["idd_ua"] == pytest.approx(40.0, rel=1e-6)


def test_supply_window_past_the_run(tmp_path):
    plot = supply_plot(tmp_path, 30.0, 30.0)
    with pytest.raises(waves.WaveError, match="outside the data"):
        measure.supply_figures(plot, {"idd_low_ua": (3e-6, 5e-6)})


def ramp_plot(tmp_path, name, up_trip, down_trip):
    time = np.linspace(0, 600e-6, 60001)
    wave = pwl(time, [(0, 9.0), (250e-6, 11.5), (550e-6, 8.5), (600e-6, 8.5)])
    tripped = np.zeros(len(time), dtype=bool)
    state = False
    for index, current in enumerate(wave):
        if not state and current >= up_trip:
            state = True
        elif state and current <= down_trip:
            state = False
        tripped[index] = state
    rawfile.write(tmp_path / name, {"time": time, "v(iwave)": wave, "v(out)": np.where(tripped, VDD, 0.0)},
                  plotname="Transient Analysis", kinds=["time", "voltage", "voltage"])
    return raw.read_one(tmp_path / name)


@pytest.mark.parametrize("shift_up, shift_down", [(0.05, -0.12), (-0.12, 0.05)])
def test_ripple_shift(tmp_path, shift_up, shift_down):
    quiet = ramp_plot(tmp_path, "quiet.raw", 10.5, 9.5)
    rippled = ramp_plot(tmp_path, "rippled.raw", 10.5 + shift_up, 9.5 + shift_down)
    figures = measure.ripple_figures(quiet, rippled, VDD)
    assert figures["trip_up_ua"] == pytest.approx(10.5, abs=0.002)
    assert figures["trip_down_ua"] == pytest.approx(9.5, abs=0.002)
    assert figures["shift_ua"] == pytest.approx(0.12, abs=0.003)


def test_ripple_without_edges_refused(tmp_path):
    quiet = ramp_plot(tmp_path, "quiet.raw", 10.5, 9.5)
    stuck = ramp_plot(tmp_path, "rippled.raw", 20.0, 9.5)
    with pytest.raises(measure.MeasureError, match="found 0 and 0"):
        measure.ripple_figures(quiet, stuck, VDD)


def test_command_fails_without_raw(tmp_path):
    assert measure.main(["delay", "--stop", "1e-6", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1


def test_command_fails_on_short_run(tmp_path, capsys):
    time, wave, out = delay_case(True, 10e-9, 15e-9)
    rawfile.write(tmp_path / "delay.raw", {"time": time, "v(iwave)": wave, "v(out)": out},
                  plotname="Transient Analysis", kinds=["time", "voltage", "voltage"])
    assert measure.main(["delay", "--stop", "800e-9", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "short of its planned end" in capsys.readouterr().err
    assert measure.main(["delay", "--stop", "400e-9", "--dir", str(tmp_path), "--vdd", "1.2"]) == 0
    assert "worst_ns = 15.0" in capsys.readouterr().out
