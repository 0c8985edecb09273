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


# SUPPLY BENCH
# The stimulus of benches/supply.sp: levels held for 2 us each, back to 0, then two buck cycles.
SUPPLY_STIMULUS = [(0, 0), (2.5e-6, 0), (2.501e-6, 8), (4.5e-6, 8), (4.501e-6, 12), (6.5e-6, 12),
                   (6.501e-6, 100), (8.5e-6, 100), (8.501e-6, 0), (9.5e-6, 0), (9.8e-6, 100),
                   (10.3e-6, 0), (10.5e-6, 0), (10.8e-6, 100), (11.3e-6, 0), (11.6e-6, 0)]
SUPPLY_LEVELS = {0.0: (1.5e-6, 2.5e-6), 8.0: (3.5e-6, 4.5e-6), 12.0: (5.5e-6, 6.5e-6),
                 100.0: (7.5e-6, 8.5e-6)}
SUPPLY_CYCLE = (100.0, 10.5e-6, 11.5e-6)
IREF = 2.5e-6


def supply_plot(tmp_path, drawn_at, spike=0.0, drift=0.0, stimulus=SUPPLY_STIMULUS, columns=None):
    """vdd current that follows the sense current through drawn_at (uA at 0, 8, 12 and 100 uA).

    spike (uA at the peak) is added in proportion to the sense current in the second cycle only,
    and drift (uA per us) from the start of the 12 uA level, so that a window on the wrong cycle
    or an unsettled level shows.
    """
    time = np.linspace(0, 11.6e-6, 11601)
    wave = pwl(time, stimulus)
    drawn = np.interp(wave, [0, 8, 12, 100], drawn_at)
    drawn = drawn + np.where((time > 10.5e-6) & (time < 11.5e-6), spike * wave / 100, 0.0)
    drawn = drawn + np.where(time > 4.5e-6, drift * (time - 4.5e-6) * 1e6, 0.0)
    iref = np.full(len(time), IREF)
    data = {"time": time, "i(vmeter_vdd)": drawn * 1e-6 + iref, "i(vmeter_iref)": iref, "v(iwave)": wave}
    if columns is not None:
        data = {name: data[name] for name in ["time"] + columns}
    kinds = ["time"] + ["current" if name.startswith("i(") else "voltage" for name in list(data)[1:]]
    rawfile.write(tmp_path / "supply.raw", data, plotname="Transient Analysis", kinds=kinds)
    return raw.read_one(tmp_path / "supply.raw", stop=11.6e-6)


def cycle_mean(drawn_at, spike=0.0):
    """Mean over one cycle: 0.8 us of ramps, uniform in the sense current, then 0.2 us at 0 uA."""
    d0, d8, d12, d100 = drawn_at
    ramp = ((d0 + d8) / 2 * 8 + (d8 + d12) / 2 * 4 + (d12 + d100) / 2 * 88) / 100
    return 0.8 * ramp + 0.2 * d0 + 0.4 * spike


def test_supply_known_answer(tmp_path):
    drawn_at = (37.5, 57.0, 72.0, 158.0)
    figures = measure.supply_figures(supply_plot(tmp_path, drawn_at), SUPPLY_LEVELS, SUPPLY_CYCLE)
    assert figures["idd_0u_ua"] == pytest.approx(37.5, abs=1e-3)
    assert figures["idd_8u_ua"] == pytest.approx(57.0, abs=1e-3)
    assert figures["idd_12u_ua"] == pytest.approx(72.0, abs=1e-3)
    assert figures["idd_100u_ua"] == pytest.approx(158.0, abs=1e-3)
    assert figures["idd_cycle_ua"] == pytest.approx(93.548, abs=0.01)
    assert figures["idd_cycle_ua"] == pytest.approx(cycle_mean(drawn_at), abs=0.01)
    assert figures["idd_ua"] == pytest.approx(158.0, abs=1e-3)


@pytest.mark.parametrize("drawn_at, spike, worst, name", [
    ((90.0, 20.0, 30.0, 40.0), 0.0, 90.0, "idd_0u_ua"),
    ((40.0, 30.0, 20.0, 90.0), 0.0, 90.0, "idd_100u_ua"),
    ((30.0, 30.0, 30.0, 30.0), 150.0, 90.0, "idd_cycle_ua"),
    ((30.0, 30.0, 90.0, 20.0), 0.0, 90.0, "idd_12u_ua"),
], ids=["first level", "last level", "cycle", "middle level"])
def test_supply_worst_in_any_place(tmp_path, drawn_at, spike, worst, name):
    figures = measure.supply_figures(supply_plot(tmp_path, drawn_at, spike=spike), SUPPLY_LEVELS,
                                     SUPPLY_CYCLE)
    assert figures[name] == pytest.approx(worst, abs=0.01)
    assert figures["idd_ua"] == pytest.approx(worst, abs=0.01)
    assert figures["idd_cycle_ua"] == pytest.approx(cycle_mean(drawn_at, spike), abs=0.01)


def test_supply_without_levels_or_cycle_refused(tmp_path):
    plot = supply_plot(tmp_path, (37.5, 57.0, 72.0, 158.0))
    with pytest.raises(measure.MeasureError, match="at least one held"):
        measure.supply_figures(plot, {}, SUPPLY_CYCLE)
    with pytest.raises(measure.MeasureError, match="needs a buck cycle"):
        measure.supply_figures(plot, SUPPLY_LEVELS, None)


def test_supply_window_off_its_level_refused(tmp_path):
    plot = supply_plot(tmp_path, (37.5, 57.0, 72.0, 158.0))
    with pytest.raises(measure.MeasureError, match="not held at 8 uA"):
        measure.supply_figures(plot, {8.0: (2.0e-6, 3.0e-6)}, SUPPLY_CYCLE)
    with pytest.raises(measure.MeasureError, match="not held at 12 uA"):
        measure.supply_figures(plot, {12.0: (3.5e-6, 4.5e-6)}, SUPPLY_CYCLE)
    with pytest.raises(measure.MeasureError, match="does not go from 0 to 100 uA"):
        measure.supply_figures(plot, SUPPLY_LEVELS, (100.0, 10.0e-6, 11.0e-6))
    with pytest.raises(measure.MeasureError, match="does not go from 0 to 100 uA"):
        measure.supply_figures(plot, SUPPLY_LEVELS, (100.0, 8.6e-6, 9.5e-6))


def test_supply_unsettled_level_refused(tmp_path):
    plot = supply_plot(tmp_path, (37.5, 57.0, 72.0, 158.0), drift=1.0)
    with pytest.raises(measure.MeasureError, match="still moving"):
        measure.supply_figures(plot, {12.0: (5.5e-6, 6.5e-6)}, SUPPLY_CYCLE)


def test_supply_window_past_the_run(tmp_path):
    plot = supply_plot(tmp_path, (37.5, 57.0, 72.0, 158.0))
    with pytest.raises(waves.WaveError, match="outside the data"):
        measure.supply_figures(plot, SUPPLY_LEVELS, (100.0, 11.0e-6, 12.0e-6))


def test_supply_without_source_copy_refused(tmp_path):
    plot = supply_plot(tmp_path, (37.5, 57.0, 72.0, 158.0), columns=["i(vmeter_vdd)", "i(vmeter_iref)"])
    with pytest.raises(raw.RawError, match="no vector v"):
        measure.supply_figures(plot, SUPPLY_LEVELS, SUPPLY_CYCLE)


SUPPLY_ARGUMENTS = ["supply", "--stop", "11.6e-6", "--level", "0", "1.5e-6", "2.5e-6",
                    "--level", "100", "7.5e-6", "8.5e-6", "--cycle", "100", "10.5e-6", "11.5e-6"]


def test_supply_command(tmp_path, capsys):
    supply_plot(tmp_path, (37.5, 57.0, 72.0, 158.0))
    assert measure.main(SUPPLY_ARGUMENTS + ["--dir", str(tmp_path), "--vdd", "1.2"]) == 0
    printed = capsys.readouterr().out
    assert "idd_0u_ua = 37.50000" in printed
    assert "idd_100u_ua = 158.00000" in printed
    assert "idd_ua = 158.00000" in printed


def test_supply_command_fails_on_bad_input(tmp_path, capsys):
    arguments = SUPPLY_ARGUMENTS + ["--dir", str(tmp_path), "--vdd", "1.2"]
    assert measure.main(arguments) == 1
    assert "no such file" in capsys.readouterr().err
    (tmp_path / "supply.raw").write_bytes(b"")
    assert measure.main(arguments) == 1
    assert "empty file" in capsys.readouterr().err
    supply_plot(tmp_path, (37.5, 57.0, 72.0, 158.0))
    blob = (tmp_path / "supply.raw").read_bytes()
    (tmp_path / "supply.raw").write_bytes(blob[: len(blob) // 2])
    assert measure.main(arguments) == 1
    assert "cut short" in capsys.readouterr().err
    supply_plot(tmp_path, (37.5, 57.0, 72.0, 158.0))
    assert measure.main(arguments + ["--level", "100", "7.6e-6", "8.4e-6"]) == 1
    assert "given twice" in capsys.readouterr().err
    with pytest.raises(SystemExit) as stopped:
        measure.main(["supply", "--stop", "11.6e-6", "--level", "eight", "3.5e-6", "4.5e-6",
                      "--dir", str(tmp_path), "--vdd", "1.2"])
    assert stopped.value.code != 0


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


# PIN STEP BENCH
RISE = 1.0005e-6                 # 50 % point of the source's rising edge
PIN_SOURCE = [(0, 0), (1e-6, 0), (1.001e-6, 100), (2e-6, 100), (2.001e-6, 0), (3e-6, 0)]


def pin_plot(tmp_path, pin_after_rise, supply=None, source=PIN_SOURCE, columns=None):
    """Pin at 0 V until the rising step, then pin_after_rise(seconds after the step) until the
    fall, and back to 0 V in 10 ns. vdd is 1.08 V unless supply(time) is given."""
    time = np.linspace(0, 3e-6, 30001)
    after = time - RISE
    pin = np.where(after > 0, pin_after_rise(np.maximum(after, 0)), 0.0)
    falling = time > 2.0005e-6
    pin = np.where(falling, pin * np.clip(1 - (time - 2.0005e-6) / 10e-9, 0, 1), pin)
    vdd = np.full(len(time), 1.08) if supply is None else supply(time)
    data = {"time": time, "v(isns)": pin, "v(vdd)": vdd, "v(iwave)": pwl(time, source)}
    if columns is not None:
        data = {name: data[name] for name in ["time"] + columns}
    rawfile.write(tmp_path / "pin_step.raw", data, plotname="Transient Analysis",
                  kinds=["time"] + ["voltage"] * (len(data) - 1))
    return raw.read_one(tmp_path / "pin_step.raw", stop=3e-6)


def clamped(after):
    """Up to 0.99 V in 10 ns, back to 0.9 V over the next 20 ns."""
    return np.interp(after, [0, 10e-9, 30e-9, 1], [0.0, 0.99, 0.9, 0.9])


def ringing(after):
    """0.9 V, with a 50 mV ring of 20 ns period decaying in 50 ns, from 2 ns after the step."""
    settled = after - 2e-9
    ring = 0.05 * np.exp(-settled / 50e-9) * np.cos(2 * np.pi * settled / 20e-9)
    return np.where(settled > 0, 0.9 + ring, np.interp(after, [0, 2e-9], [0.0, 0.95]))


def test_pin_step_known_answer(tmp_path):
    figures = measure.pin_step_figures(pin_plot(tmp_path, clamped))
    assert figures["pin_initial_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["pin_final_v"] == pytest.approx(0.9, abs=1e-6)
    assert figures["pin_peak_v"] == pytest.approx(0.99, abs=1e-3)
    assert figures["pin_overshoot_pct"] == pytest.approx(10.0, abs=0.1)
    # 2 % of the 0.9 V step is 18 mV, reached 16 ns into the 20 ns decay
    assert figures["pin_settle_ns"] == pytest.approx(26.0, abs=0.15)
    assert figures["pin_headroom_v"] == pytest.approx(0.09, abs=1e-3)


def test_pin_step_settles_at_the_last_excursion(tmp_path):
    figures = measure.pin_step_figures(pin_plot(tmp_path, ringing))
    # The ring's last excursion beyond 18 mV is its peak at 50 ns, and it ends 50.4 ns into the ring.
    assert figures["pin_settle_ns"] == pytest.approx(52.4, abs=0.15)
    assert figures["pin_final_v"] == pytest.approx(0.9, abs=1e-4)


@pytest.mark.parametrize("sag_time, headroom", [(1.5e-6, 0.05), (2.5e-6, 0.09)],
                         ids=["sag after the peak", "sag after the fall"])
def test_pin_step_least_headroom_anywhere(tmp_path, sag_time, headroom):
    def supply(time):
        return np.where(np.abs(time - sag_time) < 10e-9, 0.95, 1.08)
    figures = measure.pin_step_figures(pin_plot(tmp_path, clamped, supply=supply))
    assert figures["pin_headroom_v"] == pytest.approx(headroom, abs=1e-3)


def test_pin_step_without_its_steps_refused(tmp_path):
    flat = [(0, 0), (3e-6, 0.0)]
    with pytest.raises(measure.MeasureError, match="found 0 steps"):
        measure.pin_step_figures(pin_plot(tmp_path, clamped, source=flat))
    twice = PIN_SOURCE[:4] + [(2.001e-6, 0), (2.5e-6, 0), (2.501e-6, 100), (3e-6, 100)]
    with pytest.raises(measure.MeasureError, match="found 3 steps"):
        measure.pin_step_figures(pin_plot(tmp_path, clamped, source=twice))
    falling_first = [(0, 100), (1e-6, 100), (1.001e-6, 0), (2e-6, 0), (2.001e-6, 100), (3e-6, 100)]
    with pytest.raises(measure.MeasureError, match="one rising and then one falling"):
        measure.pin_step_figures(pin_plot(tmp_path, clamped, source=falling_first))


def test_pin_step_dead_pin_refused(tmp_path):
    with pytest.raises(measure.MeasureError, match="did not rise"):
        measure.pin_step_figures(pin_plot(tmp_path, lambda after: np.zeros(len(after))))


def test_pin_step_without_supply_refused(tmp_path):
    plot = pin_plot(tmp_path, clamped, columns=["v(isns)", "v(iwave)"])
    with pytest.raises(raw.RawError, match="no vector v"):
        measure.pin_step_figures(plot)


def test_pin_step_command(tmp_path, capsys):
    arguments = ["pin_step", "--stop", "3e-6", "--dir", str(tmp_path), "--vdd", "1.08"]
    assert measure.main(arguments) == 1
    assert "no such file" in capsys.readouterr().err
    pin_plot(tmp_path, clamped)
    assert measure.main(arguments) == 0
    assert "pin_headroom_v = 0.09000" in capsys.readouterr().out
    assert measure.main(["pin_step", "--stop", "4e-6", "--dir", str(tmp_path), "--vdd", "1.08"]) == 1
    assert "short of its planned end" in capsys.readouterr().err


# SUPPLY STEP BENCH
STEP_TRIPS = measure.trip.Trips(up=10.5, down=9.5)
STEP_SLOW, STEP_FAST, STEP_DWELL = 100e-9, 10e-9, 2e-6


def step_stimulus():
    """Holds inside the rising trip (slow, then fast excursions) and inside the falling trip,
    reached as in benches/supply_step.sp. Returns the source copy and the supply as PWL points,
    each excursion as (start, edge) and the stop time."""
    us = 1e-6
    wave = [(0, 8.0), (0.5 * us, 8.0), (2.5 * us, 10.3), (7.5 * us, 10.3), (8 * us, 8.0),
            (9 * us, 10.3), (14 * us, 10.3), (14.5 * us, 12.0), (15 * us, 12.0), (17 * us, 9.7),
            (22 * us, 9.7), (22.5 * us, 12.0), (23.5 * us, 9.7), (28.5 * us, 9.7)]
    excursions = [(3 * us, STEP_SLOW), (9.5 * us, STEP_FAST), (17.5 * us, STEP_SLOW),
                  (24 * us, STEP_FAST)]
    supply = [(0, 1.08)]
    for start, edge in excursions:
        supply += [(start, 1.08), (start + edge, 1.32), (start + edge + STEP_DWELL, 1.32),
                   (start + 2 * edge + STEP_DWELL, 1.08)]
    return wave, supply, excursions, 28.5 * us


def step_plot(tmp_path, glitches=(), stimulus=None, columns=None):
    """out follows the source copy through the trips, plus glitches (start, width) of the
    opposite level."""
    wave_points, supply_points, _, stop = stimulus or step_stimulus()
    time = np.unique(np.concatenate([np.linspace(0, stop, 40001)] +
                                    [np.array([at, at + 1e-9]) for at, _ in supply_points]))
    wave = pwl(time, wave_points)
    supply = pwl(time, supply_points)
    vdd = supply - 0.0001
    state, out = False, np.zeros(len(time))
    for index, current in enumerate(wave):
        if not state and current >= STEP_TRIPS.up:
            state = True
        elif state and current <= STEP_TRIPS.down:
            state = False
        out[index] = vdd[index] if state else 0.0
    for start, width in glitches:
        inside = (time >= start) & (time < start + width)
        out = np.where(inside, vdd - out, out)
    data = {"time": time, "v(out)": out, "v(vdd)": vdd, "v(supply)": supply, "v(iwave)": wave}
    if columns is not None:
        data = {name: data[name] for name in ["time"] + columns}
    rawfile.write(tmp_path / "step.raw", data, plotname="Transient Analysis",
                  kinds=["time"] + ["voltage"] * (len(data) - 1))
    return raw.read_one(tmp_path / "step.raw", stop=stop)


def test_supply_step_clean(tmp_path):
    figures = measure.supply_step_figures(step_plot(tmp_path), STEP_TRIPS)
    assert figures["false_edges"] == 0
    assert figures["false_edges_10ns"] == 0


def test_supply_step_known_answer(tmp_path):
    _, _, excursions, _ = step_stimulus()
    (slow_up, _), (fast_up, _), (slow_down, _), (fast_down, _) = excursions
    # A flip that lasts past the hold gives one edge in the slow rising hold, and a glitch gives
    # two in the fast one. The falling holds have a glitch (slow) and a glitch plus a lasting flip
    # (fast), so 3 slow and 5 fast edges.
    glitches = [(slow_up + 60e-9, 5e-6), (fast_up + 2.5e-6, 50e-9), (slow_down + 1e-6, 40e-9),
                (fast_down + 5e-9, 20e-9), (fast_down + 3e-6, 2e-6)]
    figures = measure.supply_step_figures(step_plot(tmp_path, glitches), STEP_TRIPS)
    assert figures["false_edges"] == 3
    assert figures["false_edges_10ns"] == 5
    assert figures["trip_up_ua"] == pytest.approx(10.5)


def test_supply_step_edges_between_holds_not_counted(tmp_path):
    # the reset ramps between holds and the move from one trip to the other carry real edges
    wave_points, _, excursions, _ = step_stimulus()
    outside = excursions[1][0] - 1.2e-6
    figures = measure.supply_step_figures(step_plot(tmp_path, [(outside, 0.3e-6)]), STEP_TRIPS)
    assert figures["false_edges"] == 0
    assert figures["false_edges_10ns"] == 0


def test_supply_step_wrong_state_refused(tmp_path):
    _, _, excursions, _ = step_stimulus()
    glitch = [(excursions[2][0] - 0.3e-6, 0.4e-6)]
    with pytest.raises(measure.MeasureError, match="out is low before the supply steps"):
        measure.supply_step_figures(step_plot(tmp_path, glitch), STEP_TRIPS)


def test_supply_step_hold_off_its_trip_refused(tmp_path):
    plot = step_plot(tmp_path)
    with pytest.raises(measure.MeasureError, match="never held within"):
        measure.supply_step_figures(plot, measure.trip.Trips(up=10.6, down=9.5))


def test_supply_step_without_fast_steps_refused(tmp_path):
    wave, supply, excursions, stop = step_stimulus()
    fast = [start for start, edge in excursions if edge == STEP_FAST]
    supply = [(at, value) for at, value in supply if not any(start < at < start + 3 * STEP_DWELL
                                                            for start in fast)]
    with pytest.raises(measure.MeasureError, match="no fast supply step"):
        measure.supply_step_figures(step_plot(tmp_path, stimulus=(wave, supply, excursions, stop)),
                                    STEP_TRIPS)


def test_supply_step_command(tmp_path, capsys):
    arguments = ["supply_step", "--stop", "0", "--dir", str(tmp_path), "--vdd", "1.2"]
    _, _, _, stop = step_stimulus()
    arguments[2] = repr(stop)
    assert measure.main(arguments) == 1
    assert "no such file" in capsys.readouterr().err
    step_plot(tmp_path)
    current = np.arange(6.0, 14.001, 0.002) * 1e-6
    for name, order, trip_at in (("up.raw", 1, 10.5), ("down.raw", -1, 9.5)):
        sweep = current[::order]
        out = np.where(sweep >= trip_at * 1e-6, 1.2, 0.0)
        rawfile.write(tmp_path / name, {"i-sweep": sweep, "v(out)": out})
    assert measure.main(arguments) == 0
    printed = capsys.readouterr().out
    assert "false_edges = 0.00000" in printed
    (tmp_path / "down.raw").write_bytes(b"")
    assert measure.main(arguments) == 1
    assert "empty file" in capsys.readouterr().err
    rawfile.write(tmp_path / "down.raw", {"i-sweep": current[::-1], "v(out)": np.zeros(len(current))})
    assert measure.main(arguments) == 1
    assert "outside the swept range" in capsys.readouterr().err
    step_plot(tmp_path)
    blob = (tmp_path / "step.raw").read_bytes()
    (tmp_path / "step.raw").write_bytes(blob[: len(blob) * 2 // 3])
    assert measure.main(arguments) == 1
    assert "cut short" in capsys.readouterr().err


# POWER-UP BENCH
RAMP = 500e-6
POWERUP_STOP = 520e-6


def powerup_plot(tmp_path, name, out_of_supply, vdd=1.08, columns=None):
    """vdd ramped from 0 over RAMP and held, out given as a function of the live vdd."""
    time = np.linspace(0, POWERUP_STOP, 5201)
    supply = vdd * np.clip(time / RAMP, 0, 1)
    data = {"time": time, "v(out)": out_of_supply(supply), "v(vdd)": supply}
    if columns is not None:
        data = {key: data[key] for key in ["time"] + columns}
    rawfile.write(tmp_path / name, data, plotname="Transient Analysis",
                  kinds=["time"] + ["voltage"] * (len(data) - 1))
    return raw.read_one(tmp_path / name, stop=POWERUP_STOP)


def rising_at(level):
    return lambda supply: np.where(supply >= level, supply, 0.0)


def test_false_high_counts_samples_that_follow_vdd(tmp_path):
    # out follows vdd from 0.55 to 0.59 V: 0.04 V of a 1.08 V ramp over 500 us is 18.5 us, 185 samples
    follows = lambda supply: np.where((supply > 0.55) & (supply < 0.59), supply, 0.0)
    count = measure.false_high_samples(powerup_plot(tmp_path, "below.raw", follows))
    assert abs(count - 185) <= 2


def test_false_high_ignores_the_ramp_below_the_floor(tmp_path):
    early = lambda supply: np.where(supply < 0.29, supply, 0.0)
    assert measure.false_high_samples(powerup_plot(tmp_path, "below.raw", early)) == 0
    late = lambda supply: np.where(supply < 0.31, supply, 0.0)
    assert measure.false_high_samples(powerup_plot(tmp_path, "below.raw", late)) > 0


def test_false_high_zero_when_out_stays_low(tmp_path):
    plot = powerup_plot(tmp_path, "below.raw", lambda supply: np.zeros(len(supply)))
    assert measure.false_high_samples(plot) == 0


@pytest.mark.parametrize("level", [0.45, 0.9])
def test_release_supply_known_answer(tmp_path, level):
    plot = powerup_plot(tmp_path, "above.raw", rising_at(level))
    assert measure.release_supply(plot) == pytest.approx(level, abs=2e-3)


def test_release_supply_takes_the_last_rise(tmp_path):
    glitch = lambda supply: np.where(((supply > 0.4) & (supply < 0.45)) | (supply >= 0.85), supply, 0.0)
    plot = powerup_plot(tmp_path, "above.raw", glitch)
    assert measure.release_supply(plot) == pytest.approx(0.85, abs=2e-3)


def test_release_supply_refused_without_a_rise(tmp_path):
    never = powerup_plot(tmp_path, "above.raw", lambda supply: np.zeros(len(supply)))
    with pytest.raises(measure.MeasureError, match="low at the end"):
        measure.release_supply(never)
    always = powerup_plot(tmp_path, "above.raw", lambda supply: supply)
    with pytest.raises(measure.MeasureError, match="no rise is seen"):
        measure.release_supply(always)
    fallen = powerup_plot(tmp_path, "above.raw", lambda supply: np.where(supply > 0.8, 0.0, supply))
    with pytest.raises(measure.MeasureError, match="low at the end"):
        measure.release_supply(fallen)


def test_powerup_refused_without_supply(tmp_path):
    plot = powerup_plot(tmp_path, "above.raw", rising_at(0.8), columns=["v(out)"])
    with pytest.raises(raw.RawError, match="no vector v"):
        measure.release_supply(plot)
    low = powerup_plot(tmp_path, "below.raw", rising_at(0.8), vdd=0.2)
    with pytest.raises(measure.MeasureError, match="never reaches"):
        measure.false_high_samples(low)


def test_powerup_command(tmp_path, capsys):
    arguments = ["powerup", "--stop", "520e-6", "--dir", str(tmp_path), "--vdd", "1.08"]
    powerup_plot(tmp_path, "below.raw", lambda supply: np.zeros(len(supply)))
    powerup_plot(tmp_path, "above.raw", rising_at(0.82))
    assert measure.main(arguments) == 0
    printed = capsys.readouterr().out
    assert "false_high = 0.00000" in printed
    assert "release_vdd_v = 0.82" in printed


def test_powerup_command_fails_on_bad_input(tmp_path, capsys):
    arguments = ["powerup", "--stop", "520e-6", "--dir", str(tmp_path), "--vdd", "1.08"]
    powerup_plot(tmp_path, "below.raw", lambda supply: np.zeros(len(supply)))
    assert measure.main(arguments) == 1
    assert "no such file" in capsys.readouterr().err
    powerup_plot(tmp_path, "above.raw", rising_at(0.82))
    blob = (tmp_path / "above.raw").read_bytes()
    (tmp_path / "above.raw").write_bytes(blob[: len(blob) * 2 // 3])
    assert measure.main(arguments) == 1
    assert "cut short" in capsys.readouterr().err
    (tmp_path / "above.raw").write_bytes(b"Title: garbled\nNo. Variables: two\n")
    assert measure.main(arguments) == 1
    assert "garbled" in capsys.readouterr().err
    powerup_plot(tmp_path, "above.raw", rising_at(0.82))
    assert measure.main(["powerup", "--stop", "600e-6", "--dir", str(tmp_path), "--vdd", "1.08"]) == 1
    assert "short of its planned end" in capsys.readouterr().err


# BROWNOUT BENCH
# The supply of benches/brownout.sp at 1.08 V: power-up, a dip at 30 us, a power-down at 40 us with
# a power-up from 42 us, the sense current stepped at 75 us and the dip again at 80 us.
BROWNOUT_STOP = 111.2e-6
BROWNOUT_SUPPLY = [(0, 0), (10e-6, 1.08), (30e-6, 1.08), (30.1e-6, 0.6), (31.1e-6, 0.6), (31.2e-6, 1.08),
                   (40e-6, 1.08), (41e-6, 0), (42e-6, 0), (52e-6, 1.08),
                   (80e-6, 1.08), (80.1e-6, 0.6), (81.1e-6, 0.6), (81.2e-6, 1.08), (BROWNOUT_STOP, 1.08)]
BROWNOUT_SOURCE = [(0, 9.0), (75e-6, 9.0), (75.1e-6, 11.0), (BROWNOUT_STOP, 11.0)]


def brownout_plot(tmp_path, highs, supply_points=BROWNOUT_SUPPLY, source=BROWNOUT_SOURCE, columns=None):
    """out at vdd inside each (start, stop) of highs and 0 V elsewhere, 1 ns samples."""
    time = np.linspace(0, BROWNOUT_STOP, 111201)
    supply = pwl(time, supply_points)
    high = np.zeros(len(time), dtype=bool)
    for start, stop in highs:
        high |= (time >= start) & (time < stop)
    data = {"time": time, "v(out)": np.where(high, supply, 0.0), "v(vdd)": supply, "v(supply)": supply,
            "v(iwave)": pwl(time, source)}
    if columns is not None:
        data = {key: data[key] for key in ["time"] + columns}
    rawfile.write(tmp_path / "brownout.raw", data, plotname="Transient Analysis",
                  kinds=["time"] + ["voltage"] * (len(data) - 1))
    return raw.read_one(tmp_path / "brownout.raw", stop=BROWNOUT_STOP)


# high after the step, then low through the last dip and high again 7 us after it
RECOVERED = [(76e-6, 80.05e-6), (88.2e-6, BROWNOUT_STOP + 1e-6)]


def test_brownout_known_answer(tmp_path):
    # 40 ns in the dip; in the power-down vdd falls through 0.3 V at 40.7222 us, so 120 ns of the
    # span from 40.6022 us count and the rest below 0.3 V does not
    highs = [(30.5e-6, 30.54e-6), (40.6022e-6, 40.9e-6)] + RECOVERED
    figures = measure.brownout_figures(brownout_plot(tmp_path, highs))
    assert figures["false_high_dip_ns"] == pytest.approx(40.0, abs=1.5)
    assert figures["false_high_down_ns"] == pytest.approx(120.0, abs=1.5)
    assert figures["false_high_ns"] == pytest.approx(160.0, abs=2.5)
    assert figures["recovery_us"] == pytest.approx(7.0, abs=0.01)


@pytest.mark.parametrize("dip, down", [(80e-9, 20e-9), (20e-9, 80e-9)], ids=["dip longer", "power-down longer"])
def test_brownout_parts_in_both_orders(tmp_path, dip, down):
    highs = [(30.5e-6, 30.5e-6 + dip), (40.2e-6, 40.2e-6 + down)] + RECOVERED
    figures = measure.brownout_figures(brownout_plot(tmp_path, highs))
    assert figures["false_high_dip_ns"] == pytest.approx(dip * 1e9, abs=1.5)
    assert figures["false_high_down_ns"] == pytest.approx(down * 1e9, abs=1.5)
    assert figures["false_high_ns"] == pytest.approx(100.0, abs=2.5)


def test_brownout_counts_the_power_up_and_stops_at_the_step(tmp_path):
    # 2 us high after the power-up counts; out high from the step on is the right decision
    figures = measure.brownout_figures(brownout_plot(tmp_path, [(60e-6, 62e-6)] + RECOVERED))
    assert figures["false_high_ns"] == pytest.approx(2000.0, abs=2.5)
    clean = measure.brownout_figures(brownout_plot(tmp_path, [(75.06e-6, 80.05e-6)] + RECOVERED[1:]))
    assert clean["false_high_ns"] == 0.0


@pytest.mark.parametrize("highs, recovery", [
    ([(76e-6, 80.05e-6), (82e-6, 82.5e-6), (90.2e-6, BROWNOUT_STOP + 1e-6)], 9.0),
    ([(76e-6, 80.05e-6), (83.2e-6, 90e-6), (90.2e-6, BROWNOUT_STOP + 1e-6)], 9.0),
    ([(76e-6, BROWNOUT_STOP + 1e-6)], 0.0),
], ids=["glitch first", "early rise that falls again", "never fell"])
def test_brownout_recovery_takes_the_last_rise(tmp_path, highs, recovery):
    figures = measure.brownout_figures(brownout_plot(tmp_path, highs))
    assert figures["recovery_us"] == pytest.approx(recovery, abs=0.01)


def test_brownout_refused_on_a_wrong_run(tmp_path):
    with pytest.raises(measure.MeasureError, match="low at the end"):
        measure.brownout_figures(brownout_plot(tmp_path, [(76e-6, 80.05e-6)]))
    with pytest.raises(measure.MeasureError, match="expected 3 supply excursions, found 2"):
        measure.brownout_figures(brownout_plot(tmp_path, RECOVERED, supply_points=BROWNOUT_SUPPLY[:10]
                                               + [(BROWNOUT_STOP, 1.08)]))
    shallow = [(time, max(level, 0.5)) if 40e-6 < time < 52e-6 else (time, level)
               for time, level in BROWNOUT_SUPPLY]
    with pytest.raises(measure.MeasureError, match="no power-down"):
        measure.brownout_figures(brownout_plot(tmp_path, RECOVERED, supply_points=shallow))
    with pytest.raises(measure.MeasureError, match="does not rise before the last dip"):
        measure.brownout_figures(brownout_plot(tmp_path, RECOVERED, source=[(0, 9.0), (BROWNOUT_STOP, 9.0)]))
    late = [(0, 9.0), (85e-6, 9.0), (85.1e-6, 11.0), (BROWNOUT_STOP, 11.0)]
    with pytest.raises(measure.MeasureError, match="does not rise before the last dip"):
        measure.brownout_figures(brownout_plot(tmp_path, RECOVERED, source=late))
    with pytest.raises(measure.MeasureError, match="does not end at its level"):
        measure.brownout_figures(brownout_plot(tmp_path, RECOVERED, supply_points=BROWNOUT_SUPPLY[:-2]
                                               + [(BROWNOUT_STOP, 0.6)]))
    with pytest.raises(raw.RawError, match="no vector v"):
        measure.brownout_figures(brownout_plot(tmp_path, RECOVERED, columns=["v(out)", "v(vdd)", "v(iwave)"]))


def test_brownout_command(tmp_path, capsys):
    arguments = ["brownout", "--stop", "111.2e-6", "--dir", str(tmp_path), "--vdd", "1.08"]
    assert measure.main(arguments) == 1
    assert "no such file" in capsys.readouterr().err
    (tmp_path / "brownout.raw").write_bytes(b"Title: garbled\nNo. Variables: two\n")
    assert measure.main(arguments) == 1
    assert "garbled" in capsys.readouterr().err
    brownout_plot(tmp_path, [(30.5e-6, 30.54e-6)] + RECOVERED)
    blob = (tmp_path / "brownout.raw").read_bytes()
    (tmp_path / "brownout.raw").write_bytes(blob[: len(blob) // 2])
    assert measure.main(arguments) == 1
    assert "cut short" in capsys.readouterr().err
    brownout_plot(tmp_path, [(30.5e-6, 30.54e-6)] + RECOVERED)
    assert measure.main(["brownout", "--stop", "120e-6", "--dir", str(tmp_path), "--vdd", "1.08"]) == 1
    assert "short of its planned end" in capsys.readouterr().err
    assert measure.main(arguments) == 0
    printed = capsys.readouterr().out
    assert "false_high_ns = 40.0" in printed
    recovery = [line for line in printed.splitlines() if line.startswith("recovery_us = ")]
    assert float(recovery[0].split("=")[1]) == pytest.approx(7.0, abs=0.01)


# TRIM DAC

def trim_dac_plot(tmp_path, ith_ua, codes=None, name="trim_dac.raw"):
    codes = np.arange(len(ith_ua), dtype=float) if codes is None else np.asarray(codes, dtype=float)
    rawfile.write(tmp_path / name, {"v(v-sweep)": codes, "i(vith)": np.asarray(ith_ua) * 1e-6},
                  kinds=["voltage", "current"])
    return raw.read_one(tmp_path / name)


def ideal_dac(lsb_ua=0.04, middle_ua=10.0):
    return middle_ua + (np.arange(64) - 32) * lsb_ua


def test_trim_dac_known_answer(tmp_path):
    figures = measure.trim_dac_figures(trim_dac_plot(tmp_path, ideal_dac()))
    assert figures["ith_middle_ua"] == pytest.approx(10.0, abs=1e-6)
    assert figures["lsb_na"] == pytest.approx(40.0, abs=1e-3)
    assert figures["step_min_lsb"] == pytest.approx(1.0, abs=1e-6)
    assert figures["step_max_lsb"] == pytest.approx(1.0, abs=1e-6)
    assert figures["range_low_ua"] == pytest.approx(-1.28, abs=1e-6)
    assert figures["range_high_ua"] == pytest.approx(1.24, abs=1e-6)


@pytest.mark.parametrize("low_code, high_code", [(32, 8), (8, 32)])
@pytest.mark.parametrize("descending", [False, True], ids=["up", "down"])
def test_trim_dac_worst_steps_in_either_order(tmp_path, low_code, high_code, descending):
    ith = ideal_dac()
    ith[low_code:] -= 0.6 * 0.04          # step into low_code is 0.4 LSB
    ith[high_code:] += 0.7 * 0.04         # step into high_code is 1.7 LSB
    codes = np.arange(64)
    if descending:
        codes, ith = codes[::-1], ith[::-1]
    figures = measure.trim_dac_figures(trim_dac_plot(tmp_path, ith, codes))
    lsb = (0.04 * 63 + 0.1 * 0.04) / 63
    assert figures["lsb_na"] == pytest.approx(lsb * 1e3, abs=1e-3)
    assert figures["step_min_lsb"] == pytest.approx(0.4 * 0.04 / lsb, abs=1e-4)
    assert figures["step_min_code"] == low_code
    assert figures["step_max_lsb"] == pytest.approx(1.7 * 0.04 / lsb, abs=1e-4)
    assert figures["step_max_code"] == high_code


def test_trim_dac_falling_step_is_negative(tmp_path):
    ith = ideal_dac()
    ith[32:] -= 2 * 0.04                  # a 32-LSB unit one LSB short of the lower units' sum
    figures = measure.trim_dac_figures(trim_dac_plot(tmp_path, ith))
    assert figures["step_min_lsb"] < 0
    assert figures["step_min_code"] == 32


def test_trim_dac_wrong_sign_refused(tmp_path):
    with pytest.raises(measure.MeasureError, match="not a current into the core"):
        measure.trim_dac_figures(trim_dac_plot(tmp_path, -ideal_dac()))


def test_trim_dac_missing_code_refused(tmp_path):
    ith = ideal_dac()
    codes = np.arange(64, dtype=float)
    with pytest.raises(measure.MeasureError, match="each code from 0 to 63"):
        measure.trim_dac_figures(trim_dac_plot(tmp_path, np.delete(ith, 40), np.delete(codes, 40)))
    codes[40] = 40.5
    with pytest.raises(measure.MeasureError, match="each code from 0 to 63"):
        measure.trim_dac_figures(trim_dac_plot(tmp_path, ith, codes))


def test_trim_dac_without_meter_refused(tmp_path):
    rawfile.write(tmp_path / "trim_dac.raw", {"v(v-sweep)": np.arange(64.0), "v(ith)": ideal_dac()})
    with pytest.raises(raw.RawError):
        measure.trim_dac_figures(raw.read_one(tmp_path / "trim_dac.raw"))


def test_trim_dac_garbled_file_refused(tmp_path):
    trim_dac_plot(tmp_path, ideal_dac())
    path = tmp_path / "trim_dac.raw"
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(raw.RawError):
        raw.read_one(path)


@pytest.mark.parametrize("middle, top, worst", [(71.3, 78.4, 78.4), (78.4, 71.3, 78.4)])
def test_trim_supply_takes_the_worse_code(middle, top, worst):
    figures = measure.trim_supply_figures({"idd_100u_ua": middle, "idd_ua": middle},
                                          {"idd_100u_ua": top, "idd_ua": top})
    assert figures["idd_ua"] == worst
    assert figures["idd_middle_ua"] == middle
    assert figures["idd_top_ua"] == top
    assert figures["idd_100u_ua"] == middle


SUPPLY_ARGUMENTS = ["supply", "--stop", "11.6e-6", "--level", "0", "1.5e-6", "2.5e-6", "--level", "100",
                    "7.5e-6", "8.5e-6", "--cycle", "100", "10.5e-6", "11.5e-6", "--vdd", "1.2"]


def test_supply_top_code_from_its_own_run(tmp_path, capsys):
    supply_plot(tmp_path, (37.5, 57.0, 72.0, 71.0))
    (tmp_path / "supply.raw").rename(tmp_path / "supply_top.raw")
    supply_plot(tmp_path, (37.5, 57.0, 72.0, 64.0))
    assert measure.main(SUPPLY_ARGUMENTS + ["--top-code", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["idd_100u_ua"]) == pytest.approx(64.0, abs=1e-3)
    assert float(printed["idd_top_ua"]) == pytest.approx(71.0, abs=1e-3)
    assert float(printed["idd_ua"]) == pytest.approx(71.0, abs=1e-3)


def test_supply_top_code_run_missing(tmp_path, capsys):
    supply_plot(tmp_path, (37.5, 57.0, 72.0, 64.0))
    assert measure.main(SUPPLY_ARGUMENTS + ["--top-code", "--dir", str(tmp_path)]) == 1
    assert "supply_top.raw" in capsys.readouterr().err
