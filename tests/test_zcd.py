from pathlib import Path

import numpy as np
import pytest

from halic import raw, zcd
from tests import rawfile

VDD = 1.2
TM_DELAY = 2e-9                  # tclk edge to tm, about the flip-flop and its load
ROOT = Path(__file__).resolve().parents[1]


def response(schedule, delay=10e-9, stop=None, drop=None, glitch=None):
    """out and tout as a working HALIC would drive them, with chosen faults."""
    stop = schedule.stop if stop is None else stop
    time = np.arange(0, stop, 2e-9)
    levels = {name: np.zeros(len(time)) for name in ("out", "tout", "tm")}
    for index, event in enumerate(schedule.events()):
        if drop is not None and index == drop:
            continue
        after = time >= event.time + (TM_DELAY if event.signal == "tm" else delay)
        levels[event.signal][after] = VDD if event.sense > 0 else 0.0
    if glitch is not None:
        levels["out"][(time > glitch) & (time < glitch + 20e-9)] = VDD
    vdd = np.array([schedule.level("supply", when) * VDD for when in time])
    columns = {"time": time, "v(out)": levels["out"], "v(tout)": levels["tout"],
               "v(isns)": 0.5 * vdd, "v(vdd)": vdd, zcd.TM_PROBE: levels["tm"]}
    return with_trim(columns, zcd.trim_code(schedule.fuse_code))


def with_trim(columns, code):
    for index, probe in enumerate(zcd.TRIM_PROBES):
        columns[probe] = columns["v(vdd)"] * ((code >> (5 - index)) & 1)
    return columns


def checked(tmp_path, columns, schedule=None):
    schedule = zcd.Schedule() if schedule is None else schedule
    rawfile.write(tmp_path / "zcd.raw", columns, plotname="Transient Analysis",
                  kinds=["time"] + ["voltage"] * (len(columns) - 1))
    return zcd.check(raw.read_one(tmp_path / "zcd.raw"), schedule, VDD)


def test_expected_events_follow_the_stimulus():
    events = zcd.Schedule().events()
    normal = [event for event in events if event.window == zcd.NORMAL_WINDOW]
    test = [event for event in events if event.window == zcd.TEST_WINDOW]
    assert len(normal) == 2 * (zcd.CYCLES + 1) + 4
    assert sorted(event.signal for event in test) == ["out", "out", "tout", "tout"]
    first = normal[0]
    assert first.sense == 1
    assert first.time == pytest.approx(zcd.FIRST_CYCLE + zcd.CYCLE_RISE * 0.1)
    assert normal[1].sense == -1
    assert normal[1].time - first.time == pytest.approx(0.9 * (zcd.CYCLE_RISE + zcd.CYCLE_FALL))


def test_no_decision_expected_without_bias():
    schedule = zcd.Schedule()
    late_fall = [time for time, sense in schedule._crossings("isns") if sense < 0][-2]
    assert not any(abs(event.time - late_fall) < 1e-9 for event in schedule.events())


def test_clean_run(tmp_path):
    seen, errors, notes = checked(tmp_path, response(zcd.Schedule()))
    assert errors == 0, notes
    assert seen == len(zcd.Schedule().events())


def test_missing_decision(tmp_path):
    seen, errors, notes = checked(tmp_path, response(zcd.Schedule(), drop=2))
    assert errors >= 1
    assert any("missing or late" in note for note in notes)


def test_late_decision(tmp_path):
    _, errors, _ = checked(tmp_path, response(zcd.Schedule(), delay=60e-9))
    normal = sum(1 for event in zcd.Schedule().events() if event.window == zcd.NORMAL_WINDOW)
    assert errors == 2 * normal


def test_extra_pulse(tmp_path):
    _, errors, notes = checked(tmp_path, response(zcd.Schedule(), glitch=42e-6))
    assert errors == 2
    assert any("extra rising out" in note for note in notes)


def test_run_cut_short_counts_every_missing_event(tmp_path):
    schedule = zcd.Schedule()
    cut = 50e-6
    owed = sum(1 for event in schedule.events() if event.time + event.window > cut)
    owed += sum(1 for when in schedule.checks if when > cut)
    _, errors, notes = checked(tmp_path, response(schedule, stop=cut))
    assert errors >= owed > 5
    assert any("ended" in note for note in notes)


def test_out_high_at_power_up(tmp_path):
    columns = response(zcd.Schedule())
    columns["v(out)"] = np.where(columns["time"] < 6e-6, VDD, columns["v(out)"])
    _, errors, notes = checked(tmp_path, columns)
    assert any("out high at 5.00 us" in note for note in notes)
    assert errors >= 2


def test_sense_pin_near_vdd(tmp_path):
    columns = response(zcd.Schedule())
    columns["v(isns)"] = np.where((columns["time"] > 45.1e-6) & (columns["time"] < 45.2e-6),
                                  columns["v(vdd)"], columns["v(isns)"])
    _, errors, notes = checked(tmp_path, columns)
    assert errors == 1
    assert any("isns within" in note for note in notes)


def power_up_start(schedule, which):
    """Start of the which-th power-up ramp after the first."""
    rises = [t0 for (t0, v0), (t1, v1) in zip(schedule.supply, schedule.supply[1:]) if v1 > v0]
    return rises[which]


def follow_supply(columns, start, stop, share=1.0, floor=None):
    """out follows share of vdd from start to stop, and below floor only if one is given."""
    time, vdd = columns["time"], columns["v(vdd)"]
    span = (time >= start) & (time <= stop)
    if floor is not None:
        span &= vdd < floor
    columns["v(out)"] = np.where(span, share * vdd, columns["v(out)"])
    return columns


def test_slow_power_down_is_in_the_stimulus():
    supply = zcd.Schedule().supply
    falls = [t1 - t0 for (t0, v0), (t1, v1) in zip(supply, supply[1:]) if v1 < v0]
    assert falls == pytest.approx([zcd.FAST_POWER_DOWN, zcd.SLOW_POWER_DOWN])


def test_out_following_vdd_at_power_up(tmp_path):
    # the second power-up as it failed: out with vdd from 0.20 to 0.57 V, iref absent
    schedule = zcd.Schedule()
    start = power_up_start(schedule, 1)
    low, high = start + 0.20 / VDD * zcd.POWER_RAMP, start + 0.57 / VDD * zcd.POWER_RAMP
    columns = follow_supply(response(schedule), low, high)
    seen, errors, notes = checked(tmp_path, columns)
    time = columns["time"]
    owed = np.count_nonzero((time >= start + 0.3 / VDD * zcd.POWER_RAMP) & (time <= high))
    assert owed > 1000
    assert errors == pytest.approx(owed, abs=1)
    assert seen == len(schedule.events())
    assert any("out above v(vdd)/2 without bias" in note for note in notes)


def test_out_following_vdd_in_slow_power_down(tmp_path):
    schedule = zcd.Schedule()
    falls = [t0 for (t0, v0), (t1, v1) in zip(schedule.supply, schedule.supply[1:]) if v1 < v0]
    start = falls[1]
    columns = follow_supply(response(schedule), start, start + zcd.SLOW_POWER_DOWN)
    _, errors, notes = checked(tmp_path, columns)
    owed = np.count_nonzero((columns["time"] >= start) & (columns["v(vdd)"] >= 0.3)
                            & (columns["time"] <= start + zcd.SLOW_POWER_DOWN))
    # the edge check also sees out pass half the nominal supply on the way down
    assert errors == pytest.approx(owed + 2, abs=1)
    assert any("vdd 1.20 to 0.30 V" in note for note in notes)
    assert any("extra falling out" in note for note in notes)


def test_out_following_vdd_below_the_floor(tmp_path):
    schedule = zcd.Schedule()
    start = power_up_start(schedule, 1)
    columns = follow_supply(response(schedule), start, start + zcd.POWER_RAMP, floor=0.29)
    _, errors, notes = checked(tmp_path, columns)
    assert errors == 0, notes


def test_out_judged_against_half_the_live_supply(tmp_path):
    schedule = zcd.Schedule()
    start = power_up_start(schedule, 2)
    stop = start + zcd.POWER_RAMP
    _, errors, _ = checked(tmp_path, follow_supply(response(schedule), start, stop, share=0.45))
    assert errors == 0
    _, errors, notes = checked(tmp_path, follow_supply(response(schedule), start, stop, share=0.55))
    assert errors > 3000
    assert any("vdd 0.30 to 1.20 V" in note for note in notes)


def test_check_fails_without_supply(tmp_path):
    columns = response(zcd.Schedule())
    del columns["v(vdd)"]
    rawfile.write(tmp_path / "zcd.raw", columns, plotname="Transient Analysis",
                  kinds=["time"] + ["voltage"] * (len(columns) - 1))
    assert zcd.main(["check", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1


def test_check_fails_on_missing_raw(tmp_path):
    assert zcd.main(["check", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1


def test_committed_stimulus_is_current():
    committed = (ROOT / "benches" / "zcd_stimulus.inc").read_text()
    assert committed == zcd.stimulus(zcd.Schedule())


def test_key_and_wrong_bit_in_the_stimulus():
    schedule = zcd.Schedule()
    rises = [t1 for (t0, v0), (t1, v1) in zip(schedule.tclk, schedule.tclk[1:]) if v1 > v0]
    assert len(rises) == zcd.KEY_BITS + 1
    assert all(later - earlier == pytest.approx(zcd.CLOCK_PERIOD)
               for earlier, later in zip(rises[:zcd.KEY_BITS - 1], rises[1:zcd.KEY_BITS]))
    bits = [int(schedule.level("tdi", when) > 0.5) for when in rises]
    assert int("".join(map(str, bits[:zcd.KEY_BITS])), 2) == zcd.KEY
    assert bits[-1] != zcd.KEY >> (zcd.KEY_BITS - 1)
    assert schedule.level("rst_n", rises[0] - zcd.RESET_RELEASE / 2) == 1.0
    for start, stop in schedule.biased:
        assert schedule.level("rst_n", start - 1e-6) == 0.0
    tm = [event for event in schedule.events() if event.signal == "tm"]
    assert [event.sense for event in tm] == [1, -1]
    assert tm[0].time == pytest.approx(rises[zcd.KEY_BITS - 1] - 1e-9)
    assert tm[1].time == pytest.approx(rises[-1] - 1e-9)


def test_tm_left_high_after_the_wrong_bit(tmp_path):
    schedule = zcd.Schedule()
    columns = response(schedule)
    fall = [event.time for event in schedule.events() if event.signal == "tm"][1]
    columns[zcd.TM_PROBE] = np.where(columns["time"] > fall, VDD, columns[zcd.TM_PROBE])
    _, errors, notes = checked(tmp_path, columns)
    assert errors == 1
    assert any("falling tm" in note for note in notes)


def test_tm_glitch_at_power_up(tmp_path):
    columns = response(zcd.Schedule())
    columns[zcd.TM_PROBE] = np.where((columns["time"] > 8e-6) & (columns["time"] < 8.1e-6), VDD,
                                     columns[zcd.TM_PROBE])
    _, errors, notes = checked(tmp_path, columns)
    assert errors == 2
    assert any("extra rising tm" in note for note in notes)


# FUSED CASE
# Trips of the datasheet's untrimmed part over the corners (tester bench table, extracted core)
BLANK_TRIPS = [(10.499, 9.432), (10.610, 9.575), (10.414, 9.498), (10.348, 9.397), (10.320, 9.485)]


def hysteretic_part(schedule, rise, fall, delay=20e-9):
    """out, tout and tm of a part with the given trips, driven by the schedule's sources."""
    time = np.arange(0, schedule.stop, 2e-9)
    inputs = np.array([schedule.level("isns", when - delay) for when in time])
    test = np.zeros(len(time), dtype=bool)
    for start, stop in schedule.test_spans:
        test |= (time - delay >= start) & (time - delay < stop)
    inputs[test] = [schedule.level("itest", when - delay) for when in time[test]]
    high = np.zeros(len(time), dtype=bool)
    state = False
    for index, value in enumerate(inputs):
        state = value > rise if not state else value > fall
        high[index] = state
    tm = np.zeros(len(time))
    for when, sense in schedule.tm_edges:
        tm[time >= when + TM_DELAY] = VDD if sense > 0 else 0.0
    vdd = np.array([schedule.level("supply", when) * VDD for when in time])
    columns = {"time": time, "v(out)": np.where(high, VDD, 0.0),
               "v(tout)": np.where(high & (tm > VDD / 2), VDD, 0.0),
               "v(isns)": 0.5 * vdd, "v(vdd)": vdd, zcd.TM_PROBE: tm}
    return with_trim(columns, zcd.trim_code(schedule.fuse_code))


def test_fused_steps_straddle_the_moved_threshold():
    schedule = zcd.FusedSchedule()
    shift = (zcd.trim_code(zcd.FUSE_CODE) - 32) * zcd.TRIM_LSB_UA
    assert schedule.threshold == pytest.approx(10 + shift)
    assert zcd.trim_code(zcd.FUSE_CODE) == 63
    levels = sorted({value for _, value in schedule.itest} - {0.0})
    assert levels == pytest.approx([10 + shift - zcd.FUSED_STEP_UA, 10 + shift + zcd.FUSED_STEP_UA])
    test = [event for event in schedule.events() if event.window == zcd.TEST_WINDOW]
    assert [event.sense for event in test] == [1, 1, -1, -1]
    normal = [event for event in schedule.events() if event.window == zcd.NORMAL_WINDOW]
    assert [event.sense for event in normal] == [1, -1, 1, -1]
    assert schedule.stop < zcd.Schedule().stop / 2


@pytest.mark.parametrize("rise, fall", BLANK_TRIPS)
def test_fused_part_passes_and_blank_part_fails(tmp_path, rise, fall):
    schedule = zcd.FusedSchedule()
    shift = schedule.threshold - 10
    columns = hysteretic_part(schedule, rise + shift, fall + shift)
    seen, errors, notes = checked(tmp_path, columns, schedule)
    assert errors == 0, notes
    assert seen == len(schedule.events())

    columns = hysteretic_part(schedule, rise, fall)
    _, errors, notes = checked(tmp_path, columns, schedule)
    assert errors >= 2
    assert any("falling out" in note for note in notes)


def test_blank_trim_code_in_the_fused_run(tmp_path):
    schedule = zcd.FusedSchedule()
    columns = with_trim(response(schedule), 32)
    _, errors, notes = checked(tmp_path, columns, schedule)
    assert errors == len(schedule.events())
    assert any("trim code 32" in note and "fused code 63" in note for note in notes)


def test_trim_bit_stuck_in_the_blank_run(tmp_path):
    columns = response(zcd.Schedule())
    columns[zcd.TRIM_PROBES[-1]] = columns["v(vdd)"]
    _, errors, notes = checked(tmp_path, columns)
    assert errors == len(zcd.Schedule().events())
    assert any("trim code 33" in note for note in notes)


def test_fused_check_fails_without_trim_probes(tmp_path):
    schedule = zcd.FusedSchedule()
    columns = response(schedule)
    for probe in zcd.TRIM_PROBES:
        del columns[probe]
    rawfile.write(tmp_path / "zcd_fused.raw", columns, plotname="Transient Analysis",
                  kinds=["time"] + ["voltage"] * (len(columns) - 1))
    assert zcd.main(["check", "--fused", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1


def test_committed_fused_stimulus_is_current():
    committed = (ROOT / "benches" / "zcd_fused_stimulus.inc").read_text()
    assert committed == zcd.stimulus(zcd.FusedSchedule())
