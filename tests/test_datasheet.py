import pytest

from halic import datasheet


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
