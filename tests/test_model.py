import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from halic import model
from tests import rawfile

CASES = Path(__file__).parent / "cases"


def parameters(**changes):
    return replace(model.load(CASES / "model_parameters.json"), **changes)


def ideal(**changes):
    """A core with exact mirrors, no loss at the folds and no source loading."""
    base = dict(ith=10e-6, k_sense_up=2.0, k_sense_down=2.0, k_threshold_up=2.0, k_threshold_down=2.0,
                share_up=0.75, share_down=0.75, alpha_up=1.3, alpha_down=1.3, gm_up=0.0, gm_down=0.0,
                gds_up=0.0, gds_down=0.0, ceiling_up=0.0, ceiling_down=0.0, off_up=0.0, off_down=0.0,
                pin_up=0.0, pin_down=0.0)
    base.update(changes)
    return parameters(**base)


# EQUATIONS

def test_ideal_trips():
    up, down = model.ideal_trips(10e-6, 1.3, 0.75)
    assert up == pytest.approx(10.75e-6, rel=1e-9)
    assert down == pytest.approx(9.4231e-6, rel=1e-5)
    assert down == pytest.approx(10e-6 - 2.5e-6 * (1 - 1 / 1.3), rel=1e-9)
    assert model.ideal_hysteresis(10e-6, 1.3, 0.75) == pytest.approx(up - down, rel=1e-9)
    assert model.ideal_hysteresis(10e-6, 1.3, 0.75) == pytest.approx(1.3269e-6, rel=1e-4)


def test_share_scales_the_hysteresis():
    assert model.ideal_hysteresis(10e-6, 1.3, 0.5) == pytest.approx(
        2 * model.ideal_hysteresis(10e-6, 1.3, 0.75), rel=1e-9)
    assert model.ideal_hysteresis(10e-6, 1.0, 0.75) == 0


def test_alpha_and_share_move_the_trips():
    up, down = model.core_trips(ideal())
    wider_up, wider_down = model.core_trips(ideal(alpha_up=1.4, alpha_down=1.4))
    assert wider_up - up == pytest.approx(0.1 * 0.25 * 10e-6, rel=1e-9)
    assert wider_down - down == pytest.approx(-(1 / 1.3 - 1 / 1.4) * 0.25 * 10e-6, rel=1e-9)
    shared_up, shared_down = model.core_trips(ideal(share_up=0.8, share_down=0.8))
    assert shared_up - up == pytest.approx(-0.3 * 0.05 * 10e-6, rel=1e-9)
    assert shared_down - down == pytest.approx((1 - 1 / 1.3) * 0.05 * 10e-6, rel=1e-9)
    assert model.hysteresis(ideal(share_up=0.8, share_down=0.8)) == pytest.approx(
        model.hysteresis(ideal()) * 0.2 / 0.25, rel=1e-9)


def test_core_without_loss_is_ideal():
    up, down = model.core_trips(ideal())
    assert (up, down) == pytest.approx(model.ideal_trips(10e-6, 1.3, 0.75), rel=1e-9)


def test_gds_moves_both_trips_inward():
    p = ideal(gds_up=1e-6, gds_down=1e-6, fold_up=0.2, fold_down=0.2)
    up, down = model.core_trips(p)
    ideal_up, ideal_down = model.ideal_trips(10e-6, 1.3, 0.75)
    assert ideal_up - up == pytest.approx(0.1e-6, rel=1e-6)
    assert down - ideal_down == pytest.approx(0.1e-6 / 1.3, rel=1e-6)
    assert model.gds_term(p) == pytest.approx(0.1e-6 * (1 + 1 / 1.3), rel=1e-6)


def test_ceiling_degenerates_the_cross_device():
    assert model.cross_loss(gm=50e-6, gds=1e-6, fold=0.2, ceiling=0.004) == pytest.approx(
        1e-6 * 0.204 + 50e-6 * 0.004, rel=1e-9)
    up, _ = model.core_trips(ideal(gm_up=50e-6, ceiling_up=0.004))
    assert up == pytest.approx(10.75e-6 - 0.1e-6, rel=1e-6)


def test_unequal_mirrors():
    up, down = model.core_trips(ideal(k_sense_up=2.2, k_sense_down=2.2))
    assert up == pytest.approx(10.75e-6 * 2.0 / 2.2, rel=1e-9)
    assert down == pytest.approx(model.ideal_trips(10e-6, 1.3, 0.75)[1] * 2.0 / 2.2, rel=1e-9)


def test_source_loading_and_trip_error():
    p = ideal(pin_up=0.5, pin_down=0.6)
    up, down = model.source_trips(p)
    ideal_up, ideal_down = model.ideal_trips(10e-6, 1.3, 0.75)
    assert up - ideal_up == pytest.approx(0.05e-6, rel=1e-6)
    assert down - ideal_down == pytest.approx(0.06e-6, rel=1e-6)
    assert model.trip_error(p) == pytest.approx((ideal_up + ideal_down) / 2 + 0.055e-6 - 10e-6, rel=1e-6)
    assert model.hysteresis(p) == pytest.approx(ideal_up - ideal_down - 0.01e-6, rel=1e-6)


# DELAY

def test_latch_charge_and_time():
    assert model.latch_charge(5e-9, 2.0, 1e-6, 5e-9) == pytest.approx(2e-6 * 5e-9 / math.e, rel=1e-9)
    charge = 2e-6 * 5e-9 / math.e
    assert model.latch_time(2.0, 1e-6, 5e-9, charge) == pytest.approx(5e-9, rel=1e-6)
    assert model.latch_time(2.0, 2e-6, 5e-9, charge) < 5e-9
    assert model.latch_time(2.0, 0.0, 5e-9, charge) == math.inf


def test_step_delay_parts():
    p = ideal(tau_a=5e-9, lag_a=1e-9, node_c=20e-15, swing_up=0.5, stage_up=2e-9)
    up, _ = model.source_trips(p)
    to_trip = 1e-9 - 5e-9 * math.log(1 - (up - 8e-6) / 4e-6)
    latch = model.latch_time(2.0, 12e-6 - up, 5e-9, 20e-15 * 0.5)
    assert model.step_delay(p, 8e-6, 12e-6) == pytest.approx(to_trip + latch + 2e-9, rel=1e-9)
    assert model.step_delay(p, 8e-6, up - 0.1e-6) == math.inf


def test_falling_step_uses_the_falling_trip():
    p = ideal(tau_a=5e-9, lag_a=1e-9, node_d=20e-15, swing_down=0.5, stage_down=2e-9)
    _, down = model.source_trips(p)
    to_trip = 1e-9 - 5e-9 * math.log(1 - (12e-6 - down) / 4e-6)
    latch = model.latch_time(2.0, down - 8e-6, 5e-9, 20e-15 * 0.5)
    assert model.step_delay(p, 12e-6, 8e-6) == pytest.approx(to_trip + latch + 2e-9, rel=1e-9)


def test_delay_falls_with_overdrive():
    curve = model.delay_curve(parameters())
    assert [overdrive for overdrive, _ in curve] == list(model.OVERDRIVES_UA)
    delays = [delay for _, delay in curve]
    assert all(later < earlier for earlier, later in zip(delays, delays[1:]))


def test_settling_fit():
    time = np.linspace(0, 400e-9, 4001)
    current = 8e-6 + 2e-6 * (1 - np.exp(-np.maximum(time - 101.5e-9, 0) / 4e-9))
    tau, lag = model.settling(time, current, 100.5e-9, 399e-9)
    assert tau == pytest.approx(4e-9, rel=0.01)
    assert lag == pytest.approx(1e-9, rel=0.05)
    with pytest.raises(model.ModelError):
        model.settling(time, np.full_like(time, 8e-6), 100.5e-9, 399e-9)


# JITTER ESTIMATE

def test_noise_rms_through_one_pole():
    frequency = np.logspace(3, 11, 8001)
    density = np.full_like(frequency, 1e-12)
    corner = 1e8
    expected = 1e-12 * math.sqrt(corner * (math.atan(1e11 / corner) - math.atan(1e6 / corner)))
    assert model.noise_rms(frequency, density, 5e4 * density, corner) == pytest.approx(expected, rel=0.01)


def test_jitter_is_noise_over_slew():
    p = ideal(noise=20e-9, tau_a=4e-9)
    up, _ = model.source_trips(p)
    assert model.jitter_estimate(p) == pytest.approx(20e-9 * 4e-9 / (12e-6 - up), rel=1e-9)
    assert model.jitter_estimate(p, final=up) == math.inf


def test_jitter_note_on_every_print(capsys):
    model.print_figures(model.figures(parameters()))
    printed = capsys.readouterr().out
    assert "jitter_estimate_ps = " in printed
    assert "estimate" in printed.splitlines()[-1]


# PARAMETER FILE

def test_parameter_file_round_trip(tmp_path):
    p = parameters()
    runs = json.loads((CASES / "model_parameters.json").read_text())["runs"]
    model.write_file(tmp_path / "model.json", p, runs)
    again = model.load(tmp_path / "model.json")
    assert again == p
    data = json.loads((tmp_path / "model.json").read_text())
    assert len(data["delay_curve"]) == len(model.OVERDRIVES_UA)


def test_missing_parameter_file(tmp_path):
    with pytest.raises(model.ModelError, match="no parameter file"):
        model.load(tmp_path / "absent.json")
    assert model.main(["predict", str(tmp_path / "absent.json")]) != 0


def test_garbled_parameter_file():
    with pytest.raises(model.ModelError, match="garbled"):
        model.load(CASES / "model_garbled.json")
    assert model.main(["predict", str(CASES / "model_garbled.json")]) != 0


def test_parameter_file_with_a_bad_value(tmp_path):
    data = json.loads((CASES / "model_parameters.json").read_text())
    data["parameters"]["alpha_up"] = "1.3"
    (tmp_path / "model.json").write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match="alpha_up"):
        model.load(tmp_path / "model.json")
    del data["parameters"]["alpha_up"]
    (tmp_path / "model.json").write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match="missing"):
        model.load(tmp_path / "model.json")


def test_parameter_file_without_its_runs(tmp_path):
    data = json.loads((CASES / "model_parameters.json").read_text())
    del data["runs"]
    (tmp_path / "model.json").write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match="no record of the block runs"):
        model.load(tmp_path / "model.json")
    assert model.main(["predict", str(tmp_path / "model.json")]) != 0
    data = json.loads((CASES / "model_parameters.json").read_text())
    data["runs"]["latch_table"]["latch"] = "swept"
    (tmp_path / "model.json").write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match="latch_table"):
        model.load(tmp_path / "model.json")
    del data["runs"]["latch_table"]
    (tmp_path / "model.json").write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match="latch_table"):
        model.load(tmp_path / "model.json")


def test_predict_prints_figures(capsys):
    assert model.main(["predict", str(CASES / "model_parameters.json")]) == 0
    assert "hyst_model_ua = " in capsys.readouterr().out


# EXTRACTED NETLIST

def test_devices_found_by_connectivity():
    lines = model.subcircuit((CASES / "model_core.spice").read_text(), "halic_core")
    found = model.groups(model.devices(lines))
    assert [device.name for device in found["mn3"]] == ["x1", "x2"]
    assert [device.name for device in found["cross_c"]] == ["x11", "x12"]
    assert found["cross_c"][1].width == pytest.approx(0.52e-6)
    assert [device.name for device in found["load_d"]] == ["x10"]
    assert [device.name for device in found["cascode_d"]] == ["x8"]
    assert model.wire_capacitance(lines, "c") == pytest.approx(2.5e-15)


def test_missing_device_group():
    lines = [line for line in model.subcircuit((CASES / "model_core.spice").read_text(), "halic_core")
             if not line.startswith("X13 ")]
    with pytest.raises(model.ModelError, match="cross_d"):
        model.groups(model.devices(lines))
    with pytest.raises(model.ModelError, match="no subcircuit"):
        model.subcircuit("* empty\n", "halic_core")


def test_off_side_conduction_moves_both_trips_inward():
    up, down = model.core_trips(ideal(off_up=0.2e-6, off_down=0.2e-6))
    ideal_up, ideal_down = model.ideal_trips(10e-6, 1.3, 0.75)
    assert ideal_up - up == pytest.approx(0.1e-6, rel=1e-6)
    assert down - ideal_down == pytest.approx(0.1e-6 / 1.3, rel=1e-6)


# FOLDS

class SyntheticLatch:
    """A latch with a known answer.

    The threshold side balances where 20 uA/V (1 - d) + 5 uA/V (0.9 - c) meets its 5 uA pull.
    The sense side mirrors by 2 and takes 15 uA of share, and its latch current
    5 uA + 30 uA/V x - 1000 uA/V^3 x^3 (x = c - 0.75 V) turns at x = +-0.1 V, where it is 7 and
    3 uA. The folds are therefore at 11 and 9 uA, with c at 0.85 and 0.65 V.
    """

    c_range = (0.3, 1.2)
    d_range = (0.3, 1.2)
    sense_range = (4e-6, 16e-6)

    def __init__(self, slope=30e-6):
        self.slope = slope

    def source_c(self, c, d):
        x = c - 0.75
        return 5e-6 + self.slope * x - 1000e-6 * x ** 3

    def source_d(self, c, d):
        return 20e-6 * (1.0 - d) + 5e-6 * (0.9 - c)

    def pull_c(self, c, sense):
        return 2 * sense - 15e-6

    def pull_d(self, d):
        return 5e-6


def test_fold_root_on_a_synthetic_latch():
    rising, falling = model.Branch(SyntheticLatch()).folds()
    assert rising.sense == pytest.approx(11e-6, rel=1e-6)
    assert falling.sense == pytest.approx(9e-6, rel=1e-6)
    assert rising.c == pytest.approx(0.85, abs=1e-5)
    assert falling.c == pytest.approx(0.65, abs=1e-5)
    assert rising.d == pytest.approx(1.0 - (5 - 5 * 0.05) / 20, abs=1e-6)
    assert falling.d == pytest.approx(1.0 - (5 - 5 * 0.25) / 20, abs=1e-6)


def test_held_states_lie_outside_the_folds():
    branch = model.Branch(SyntheticLatch())
    c, d = branch.held(8e-6, upper=True)
    assert c > 0.85
    assert branch.sense(c) == pytest.approx(8e-6, rel=1e-9)
    c, d = branch.held(12e-6, upper=False)
    assert c < 0.65
    assert branch.sense(c) == pytest.approx(12e-6, rel=1e-9)
    with pytest.raises(model.ModelError, match="no state"):
        branch.held(20e-6, upper=False)


def test_latch_without_a_fold_has_one_trip():
    rising, falling = model.Branch(SyntheticLatch(slope=-30e-6)).folds()
    assert rising == falling
    assert rising.c == pytest.approx(rising.d, abs=1e-9)


def test_fold_from_tables_on_a_grid():
    latch = SyntheticLatch()
    c = np.arange(0.3, 1.2001, 0.01)
    d = np.arange(0.3, 1.2001, 0.01)
    sense = np.arange(4e-6, 16.01e-6, 1e-6)
    cc, dd = np.meshgrid(c, d, indexing="ij")
    tables = model.Tables(c, d, latch.source_c(cc, dd), latch.source_d(cc, dd),
                          np.full(len(d), 5e-6), sense, 2 * sense[None, :] - 15e-6 + 0 * c[:, None],
                          np.full(cc.shape, 1.17), 1.18 - 0.01 * dd)
    rising, falling = model.Branch(tables).folds()
    assert rising.sense == pytest.approx(11e-6, rel=1e-5)
    assert falling.sense == pytest.approx(9e-6, rel=1e-5)
    assert tables.ceilings(0.85, 0.5) == pytest.approx((1.17, 1.175), abs=1e-9)


def test_tables_read_in_the_simulator_order(tmp_path):
    class Held:
        groups = {"mn1": [model.Device("x0", "nmos", "a1", "a1", "vss", 2.2e-6, 2.5e-6, "")]}

    latch = SyntheticLatch()
    c = np.linspace(0.3, 1.2, 10)
    d = np.linspace(0.3, 1.2, 7)
    inner, outer = np.meshgrid(c, d)                  # c steps fastest, as in a nested .dc
    inner, outer = inner.ravel(), outer.ravel()
    mirror = "i(@n.xcore.x0.nsg13_lv_nmos[ids])"
    rawfile.write(tmp_path / "table.raw", {
        "v(v-sweep)": inner, "v(c)": inner, "v(d)": outer, "v(isns)": np.full(inner.shape, 0.57),
        "v(xcore.tc)": 1.17 - 0.01 * inner, "v(xcore.td)": 1.17 - 0.01 * outer,
        "i(vmeter_c)": -latch.source_c(inner, outer), "i(vmeter_d)": -latch.source_d(inner, outer),
        "i(vmeter_c_feed)": np.zeros(inner.shape), "i(vmeter_d_feed)": np.full(inner.shape, 5e-6),
        mirror: np.full(inner.shape, 10e-6)})
    for index, level in enumerate(model.FEED_LEVELS):
        rawfile.write(tmp_path / f"feed{index}.raw", {
            "v(v-sweep)": c, "v(c)": c, "i(vmeter_c_feed)": 2 * level - 15e-6 + 1e-6 * c,
            mirror: np.full(c.shape, level)})
    tables, pin = model.read_tables(Held(), tmp_path)
    assert pin == pytest.approx(0.57)
    assert tables.source_c(0.85, 0.6) == pytest.approx(latch.source_c(0.85, 0.6), rel=1e-6)
    assert tables.source_d(0.85, 0.6) == pytest.approx(latch.source_d(0.85, 0.6), rel=1e-6)
    assert tables.ceilings(0.5, 0.9) == pytest.approx((1.165, 1.161), abs=1e-9)
    assert tables.pull_c(0.5, 10.5e-6) == pytest.approx(6e-6 + 0.5e-6, rel=1e-6)
    (tmp_path / "feed3.raw").write_bytes(b"")
    with pytest.raises(model.raw.RawError):
        model.read_tables(Held(), tmp_path)


# OPEN CORE

def test_open_core_splits_the_latch_nodes():
    text = (CASES / "model_core.spice").read_text()
    found = model.groups(model.devices(model.subcircuit(text, "halic_core")))
    opened = model.open_core(text, found).splitlines()
    assert opened[0] == ".subckt halic_core_open vdd vss a b hold cmp c d c_feed d_feed"
    assert "X7 c_feed vcas sa vss sg13_lv_nmos w=0.5u l=0.5u" in opened
    assert "X8 sb vcas d_feed vss sg13_lv_nmos w=0.5u l=0.5u" in opened
    assert "X9 c c tc vdd sg13_lv_pmos w=0.5u l=0.7u" in opened
    assert "Cw0 c vss 2f" in opened


def test_only_decks_with_the_latch_held_run():
    held = ("xcore vdd 0 a b hold cmp c d c_feed d_feed halic_core_open\n"
            "vc c_drive 0 1\nvmeter_c c_drive c 0\nvmeter_cf c_drive c_feed 0\n"
            "vd d 0 1\nvdf d_feed 0 1\n")
    assert model.latch_open("title\n" + held)
    assert not model.latch_open("title\n" + held.replace("vd d 0 1\n", ""))
    assert not model.latch_open("title\n" + held.replace("vc c_drive 0 1\n", ""))
    assert not model.latch_open("title\nxcore vdd 0 a b hold cmp halic_core\n")
    assert not model.latch_open("title\nxtop vdd 0 isns itest iref tm out tout halic\n")
    inside = ".subckt other x y\nxcore vdd 0 a b hold cmp halic_core\n.ends\n"
    assert model.latch_open("title\n" + inside)
