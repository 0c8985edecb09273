import numpy as np
import pytest

from halic import datasheet, raw
from tests import rawfile


def write_run(root, logs, values):
    for (bench, corner, name), text in logs.items():
        folder = root / "spec" / bench / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(text)
    (root / "spec").mkdir(parents=True, exist_ok=True)
    (root / "spec" / "values.csv").write_text(values)


def test_figures_read_from_each_log(tmp_path):
    write_run(tmp_path, {
        ("dc_trip", "tt", "run.log"): "Note: no figure here\nith_max = 1.0e-05 at= 0\n",
        ("dc_trip", "tt", "post.log"): "trip_up_ua = 10.53100\nhyst_ua = 1.04800\n",
    }, "row,where,value,unit,netlist\n")
    found = datasheet.bench_figures(tmp_path, "dc_trip", "tt")
    assert found["trip_up_ua"] == pytest.approx(10.531)
    assert found["hyst_ua"] == pytest.approx(1.048)
    assert found["ith_max"] == pytest.approx(1e-5)


def test_missing_run_and_figure_refused(tmp_path):
    write_run(tmp_path, {("dc_trip", "tt", "post.log"): "hyst_ua = 1.0\n"}, "row,where,value\n")
    with pytest.raises(datasheet.DatasheetError, match="no recorded run"):
        datasheet.bench_figures(tmp_path, "dc_trip", "ss_cold")
    with pytest.raises(datasheet.DatasheetError, match="printed no trip_up_ua"):
        datasheet.figure(tmp_path, "dc_trip", "trip_up_ua", "tt")


def test_garbled_values_refused(tmp_path):
    write_run(tmp_path, {}, "this is not the header\n1,2,3\n")
    with pytest.raises(datasheet.DatasheetError, match="columns"):
        datasheet.read_rows(tmp_path)


def test_nan_figure_refused(tmp_path):
    write_run(tmp_path, {("delay", "tt", "post.log"): "worst_ns = nan\n"}, "row,where,value\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figure(tmp_path, "delay", "worst_ns", "tt")


@pytest.mark.parametrize("values", [{"tt": 1.0, "ss_cold": 0.8, "ff_hot": 1.3},
                                    {"ff_hot": 1.3, "ss_cold": 0.8, "tt": 1.0}])
def test_spread_in_either_order(values):
    assert datasheet.spread(values) == (0.8, 1.0, 1.3)


def test_mismatch_rows_by_corner(tmp_path):
    write_run(tmp_path, {}, "row,where,value,unit,netlist\n"
              'hyst_mismatch,"tt, 3sigma of 30 samples",0.8,uA,schematic\n'
              'hyst_mismatch,"tt, 3sigma of 30 samples",1.3,uA,schematic\n'
              'hyst_mismatch,"ss_cold, 3sigma of 30 samples",0.7,uA,schematic\n')
    found = datasheet.mismatch_values(datasheet.read_rows(tmp_path), "hyst_mismatch")
    assert found == {"tt": [0.8, 1.3], "ss_cold": [0.7]}
    with pytest.raises(datasheet.DatasheetError, match="no row trip_sigma"):
        datasheet.mismatch_values(datasheet.read_rows(tmp_path), "trip_sigma")


def test_fill_replaces_only_its_section():
    begin = f"{datasheet.BEGIN[:-4]} pins -->"
    document = f"head\n{begin}\nold table\n{datasheet.END}\ntail\n"
    filled = datasheet.fill(document, {"pins": "new table"})
    assert filled == f"head\n{begin}\nnew table\n{datasheet.END}\ntail\n"
    with pytest.raises(datasheet.DatasheetError, match="no generated section characteristics"):
        datasheet.fill(document, {"characteristics": "x"})


def test_sweep_needs_its_columns(tmp_path):
    path = tmp_path / "supply.csv"
    path.write_text("# generated\ncorner,isns_ua,idd_ua\ntt,0,39.5\ntt,100,73.2\n")
    records = datasheet.read_sweep(path, ("corner", "isns_ua", "idd_ua"))
    assert records[1] == {"corner": "tt", "isns_ua": 100.0, "idd_ua": 73.2}
    path.write_text("# generated\ncorner,isns_ua\ntt,0\n")
    with pytest.raises(datasheet.DatasheetError, match="lacks the columns"):
        datasheet.read_sweep(path, ("corner", "isns_ua", "idd_ua"))
    path.write_text("# generated\ncorner,isns_ua,idd_ua\ntt,zero,39.5\n")
    with pytest.raises(datasheet.DatasheetError, match="unreadable"):
        datasheet.read_sweep(path, ("corner", "isns_ua", "idd_ua"))


def test_model_curve_read_and_refused(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model.json").write_text('{"delay_curve": [{"overdrive_past_trip_ua": 2.0, "delay_ns": 12.5}]}')
    assert datasheet.model_curve(tmp_path, "tt") == [(2.0, 12.5)]
    (folder / "model.json").write_text('{"delay_curve": [{"overdrive": 2.0}]}')
    with pytest.raises(datasheet.DatasheetError, match="no readable delay curve"):
        datasheet.model_curve(tmp_path, "tt")
    with pytest.raises(datasheet.DatasheetError, match="no model parameters"):
        datasheet.model_curve(tmp_path, "ss_hot")


# TRIM

def test_code_table_offsets():
    lines = datasheet.code_table().splitlines()
    assert len(lines) == 2 + 64
    assert lines[2] == "| 0 | 000000 | -32 | -1.28 |"
    assert lines[2 + 32] == "| 32 | 100000 | +0 | +0.00 |"
    assert lines[2 + 33] == "| 33 | 100001 | +1 | +0.04 |"
    assert lines[-1] == "| 63 | 111111 | +31 | +1.24 |"


def write_samples(root, corner, figures):
    for sample, found in enumerate(figures, 1):
        folder = root / "spec" / "trim" / f"{corner}_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in found.items()))


def test_sample_values_in_sample_order(tmp_path):
    write_samples(tmp_path, "tt", [{"code": code} for code in (40, 31, 33, 35, 28, 36, 29, 30, 41, 27, 38)])
    write_samples(tmp_path, "ss_cold", [{"code": 20}])
    assert datasheet.sample_values(tmp_path, "trim", "code", "tt") == [40, 31, 33, 35, 28, 36, 29, 30, 41, 27, 38]
    assert datasheet.sample_values(tmp_path, "trim", "code", "ss_cold") == [20]


def test_sample_values_refused(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no mismatch samples of trim at tt"):
        datasheet.sample_values(tmp_path, "trim", "code", "tt")
    write_samples(tmp_path, "tt", [{"code": 33}, {"trimmed_err_ua": 0.01}])
    with pytest.raises(datasheet.DatasheetError, match="sample 2, printed no code"):
        datasheet.sample_values(tmp_path, "trim", "code", "tt")


@pytest.mark.parametrize("values", [[0.02, -0.03, 0.01], [0.01, -0.03, 0.02]])
def test_statistics_in_either_order(values):
    assert datasheet.statistic(values, "least") == -0.03
    assert datasheet.statistic(values, "greatest") == 0.02
    assert datasheet.statistic(values, "mean") == pytest.approx(0.0)
    assert datasheet.statistic(values, "sigma") == pytest.approx(0.026458, abs=1e-6)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.statistic(values[:1], "sigma")


def test_trim_table(tmp_path):
    names = {item[1] for item in datasheet.TRIM_FIGURES}
    for corner, shift in (("tt", 0.0), ("ss_cold", 0.1)):
        write_samples(tmp_path, corner, [dict({name: 0.0 for name in names}, code=30 + sample,
                                              trimmed_err_ua=0.01 * sample - 0.015 + shift)
                                         for sample in range(4)])
    lines = datasheet.trim_table(tmp_path).splitlines()
    assert lines[0] == "| Figure | tt, 4 samples | ss_cold, 4 samples | Unit |"
    assert "| Code, greatest | 33 | 33 |  |" in lines
    assert "| Trimmed centre minus 10 uA, least | -0.0150 | 0.0850 | uA |" in lines
    assert "| Trimmed centre minus 10 uA, greatest | 0.0150 | 0.1150 | uA |" in lines


def write_trim_dac(root, corner, ith_ua, codes=None):
    folder = root / "spec" / "trim_dac" / corner
    folder.mkdir(parents=True)
    codes = np.arange(len(ith_ua), dtype=float) if codes is None else codes
    rawfile.write(folder / "trim_dac.raw", {"v(v-sweep)": codes, "i(vith)": np.asarray(ith_ua) * 1e-6},
                  kinds=["voltage", "current"])


@pytest.mark.parametrize("descending", [False, True], ids=["up", "down"])
def test_dac_transfer_from_code_32(tmp_path, descending):
    codes = np.arange(64.0)
    ith = 10.2 + (codes - 32) * 0.04 + 0.01 * (codes > 40)
    if descending:
        codes, ith = codes[::-1], ith[::-1]
    write_trim_dac(tmp_path, "tt", ith, codes)
    found_codes, offset = datasheet.dac_transfer(tmp_path, "tt")
    assert found_codes[0] == 0 and found_codes[-1] == 63
    assert offset[32] == pytest.approx(0.0, abs=1e-9)
    assert offset[0] == pytest.approx(-1.28, abs=1e-9)
    assert offset[63] == pytest.approx(1.25, abs=1e-9)


def test_dac_transfer_refused(tmp_path):
    write_trim_dac(tmp_path, "tt", np.linspace(9, 11, 63))
    with pytest.raises(datasheet.DatasheetError, match="every code once"):
        datasheet.dac_transfer(tmp_path, "tt")
    with pytest.raises(raw.RawError, match="no such file"):
        datasheet.dac_transfer(tmp_path, "ss_cold")


def test_trim_sections_name_their_runs(tmp_path):
    names = {item[1] for item in datasheet.TRIM_FIGURES}
    for corner in datasheet.TRIM_CORNERS:
        write_samples(tmp_path, corner, [{name: 0.01 * sample for name in names} for sample in range(3)])
    sections = datasheet.trim_sections(tmp_path, "the DAC run", "the trim run")
    assert sections["trim"].startswith("From the trim run (trim bench, extracted core")
    assert "trim_dac.raw of the DAC run (trim_dac bench" in sections["trim_curves"]
    assert "from the trim run (trim bench" in sections["trim_curves"]


def test_lacking_corner_left_out_only_where_allowed(tmp_path):
    logs = {("supply_step", corner, "post.log"): f"false_edges = {edges}\n"
            for corner, edges in (("tt", 0), ("ss_cold", 1), ("ss_hot", 0), ("ff_hot_low", 2))}
    logs[("supply_step", "ff_hot", "post.log")] = "supply_step: timestep too small\n"
    write_run(tmp_path, logs, "row,where,value,unit,netlist\n")
    allowed = datasheet.Characteristic("edges", "supply_step", "false_edges", "edges", "x", may_lack=True)
    values = datasheet.characteristic_values(tmp_path, allowed)
    assert sorted(values) == ["ff_hot_low", "ss_cold", "ss_hot", "tt"]
    assert datasheet.spread(values) == (0, 0, 2)
    strict = datasheet.Characteristic("edges", "supply_step", "false_edges", "edges", "x")
    with pytest.raises(datasheet.DatasheetError, match="ff_hot printed no false_edges"):
        datasheet.characteristic_values(tmp_path, strict)
