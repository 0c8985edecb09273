import numpy as np
import pytest

from halic import gmid

THRESHOLD = 0.4
GAIN = 200e-6          # A/V^2, square law above threshold
LAMBDA = 0.3           # gds / ID
CGG = 15e-15           # F


def square_law(vgs):
    overdrive = np.maximum(vgs - THRESHOLD, 0.0)
    ids = GAIN * overdrive**2 + 1e-13
    gm = 2 * GAIN * overdrive
    return ids, gm


def test_square_law_known_answers():
    vgs = np.linspace(0, 1.2, 2401)
    ids, gm = square_law(vgs)
    rows = {row[0]: row for row in gmid.operating_rows(vgs, ids, gm, LAMBDA * ids, np.full(len(vgs), CGG))}
    step, id_w, gate, gds_id, cgg_w, ft = rows[10.0]
    assert gate == pytest.approx(THRESHOLD + 0.2, abs=1e-3)
    assert id_w == pytest.approx(GAIN * 0.04 / gmid.WIDTH_UM * 1e6, rel=0.01)
    assert gds_id == pytest.approx(LAMBDA, rel=1e-3)
    assert cgg_w == pytest.approx(CGG / gmid.WIDTH_UM * 1e15, rel=1e-6)
    assert ft == pytest.approx(2 * GAIN * 0.2 / (2 * np.pi * CGG) / 1e9, rel=0.01)
    assert rows[5.0][2] == pytest.approx(THRESHOLD + 0.4, abs=1e-3)


def test_leakage_below_the_peak_is_left_out():
    vgs = np.linspace(0, 1.2, 2401)
    ids, gm = square_law(vgs)
    leaky = vgs < 0.3
    ids = np.where(leaky, 1e-9, ids)
    gm = np.where(leaky, 10 * 1e-9, gm)
    rows = {row[0]: row for row in gmid.operating_rows(vgs, ids, gm, LAMBDA * ids, np.full(len(vgs), CGG))}
    assert rows[10.0][2] == pytest.approx(THRESHOLD + 0.2, abs=1e-3)


def test_crossing_delay():
    time = np.linspace(0, 100e-9, 10001)
    c = np.where(time < 40e-9, 1.0, 1.0 - (time - 40e-9) * 1e7)
    d = np.full(len(time), 0.8)
    assert gmid.crossing_delay(time, c, d, 30e-9) == pytest.approx(30.0, abs=0.01)
    assert np.isnan(gmid.crossing_delay(time, c, d, 65e-9))
    assert np.isnan(gmid.crossing_delay(time, d + 0.1, d, 10e-9))


def test_sweep_deck_signs():
    nmos = gmid.sweep_deck("sg13_lv_nmos", "tt", 1.0)
    pmos = gmid.sweep_deck("sg13_lv_pmos", "ss_cold", 0.5)
    assert "vd d 0 0.6" in nmos and "dc vg 0 1.2 0.005" in nmos
    assert "vd d 0 -0.54" in pmos and "dc vg 0 -1.08 -0.005" in pmos
    assert "mos_ss" in pmos and ".temp -40" in pmos
