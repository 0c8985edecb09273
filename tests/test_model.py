import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from halic import model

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
    assert down == pytest.approx(10e-6 - 2.5e-6 * (1 - 1 / 1.3), rel=1e-9)
    assert model.ideal_hysteresis(10e-6, 1.3, 0.75) == pytest.approx(up - down, rel=1e-9)
    assert model.ideal_hysteresis(10e-6, 1.3, 0.75) == pytest.approx(1.3269e-6, rel=1e-4)


def test_share_scales_the_hysteresis():
    assert model.ideal_hysteresis(10e-6, 1.3, 0.5) == pytest.approx(
        2 * model.ideal_hysteresis(10e-6, 1.3, 0.75), rel=1e-9)
    assert model.ideal_hysteresis(10e-6, 1.0, 0.75) == 0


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
    model.write_file(tmp_path / "model.json", p)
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


def sweep(current, c, d):
    plot = model.raw.Plot("synthetic", "dc", False, ["v(v-sweep)", "v(xcore.c)", "v(xcore.d)"])
    plot.data = {"v(v-sweep)": np.asarray(current), "v(xcore.c)": np.asarray(c), "v(xcore.d)": np.asarray(d)}
    return plot


def test_fold_is_the_last_point_before_the_flip():
    current = np.linspace(8e-6, 12e-6, 9)
    c = np.array([1.0, 0.98, 0.95, 0.9, 0.85, 0.6, 0.59, 0.58, 0.57])
    d = np.array([0.6, 0.6, 0.6, 0.6, 0.62, 1.0, 1.0, 1.0, 1.0])
    assert model.fold_index(sweep(current, c, d)) == 4
    smooth = np.linspace(0.9, 0.7, 9)
    assert model.fold_index(sweep(current, smooth, np.full(9, 0.79))) == 4
    with pytest.raises(model.ModelError, match="never crosses"):
        model.fold_index(sweep(current, c, np.full(9, 0.5)))
