"""Datasheet tables and plots from a run folder"""

import hashlib
import json

import numpy as np
import pytest

from pocwake import datasheet, measure, plots

VALUES = """row,where,value,unit,netlist
s11,tt,-16.7,dB,schematic
s11,ss,-13.8,dB,schematic
s11,ff,-17.2,dB,schematic
supply_noise_mismatch,tt sample 1,0.0,edges,schematic
supply_noise_mismatch,tt sample 2,1.0,edges,schematic
sensitivity_46,tt,0.0,edges,schematic
sensitivity_46,ss,10.0,edges,schematic
sensitivity_46,ff,16.0,edges,schematic
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Worst S11 | at most -10 | -13.8 | dB | ss | -17.2 | -13.8 | met on the schematic |
| Edges at -46 dBm | at most 0 | 16 | edges | ff | 0 | 16 | missed on the schematic (stretch) |
| Model agreement | at most 1.5 |  | dB |  |  |  | not measured |
"""

ROWS = [
    {"name": "s11", "figure": "s11.s11_max_db", "max": -10, "unit": "dB", "about": "Worst S11", "locked": True},
    {"name": "sensitivity_46", "figure": "sens_46.edge_errors", "max": 0, "unit": "edges", "stretch": True,
     "about": "Edges at -46 dBm", "locked": True},
    {"name": "model_agreement", "figure": "model.detector_error_db", "max": 1.5, "unit": "dB", "corners": ["tt"],
     "about": "Model agreement", "locked": True},
]

CELLS = """* The cells of bench wake_403
* bias, extracted by the project
* bias
.subckt bias bias_en vdda vssa
.ends
* lna, extracted by the project
* lna
.subckt lna rf_in vdda vssa
.ends
* sky130_fd_sc_hd__buf_2
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
.ends
* gain1
.subckt gain1 det_out out1 vdda vssa
.ends
"""


def write_run(folder):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(VALUES)
    (spec / "table.md").write_text(TABLE)
    report = {"verdict": "OPEN", "inputs": {}, "checks": {"spec": {"items": [
        {"name": "s11", "status": "pass", "text": "-13.8 dB (at most -10) at ss"},
        {"name": "model_agreement", "status": "fail", "text": "there is no [[bench]] named model yet"}]}}}
    (folder / "report.json").write_text(json.dumps(report))
    for corner in ("tt", "ss", "ff"):
        (spec / "s11" / corner).mkdir(parents=True)
        (spec / "s11" / corner / "cells.spice").write_text(CELLS)
    return folder


# Reading a run

def test_values_known_answer(tmp_path):
    print("datasheet: values.csv by row and corner")
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    values = datasheet.read_values(path)
    assert values["s11"]["ss"] == (-13.8, "dB", "schematic")
    assert values["supply_noise_mismatch"]["tt sample 2"][0] == 1.0
    assert len(values["sensitivity_46"]) == 3


@pytest.mark.parametrize("text", [VALUES.replace("-13.8", "x13.8"), VALUES.replace("-13.8", "nan"),
                                  VALUES.replace("row,where", "row,corner"), VALUES + "s11,tt,-16.7,dB,schematic\n",
                                  VALUES + "s11,tt\n"])
def test_values_garbled_fails(tmp_path, text):
    print("datasheet: a garbled values.csv fails")
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


def test_missing_files_fail(tmp_path):
    print("datasheet: missing run files fail")
    for reader in (datasheet.read_values, datasheet.read_table, datasheet.read_report, datasheet.read_pending):
        with pytest.raises(datasheet.DatasheetError):
            reader(tmp_path / "absent")


def test_table_known_answer_and_garbled(tmp_path):
    print("datasheet: table.md by about text")
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    table = datasheet.read_table(path)
    assert table["Worst S11"]["Limit"] == "at most -10"
    assert table["Edges at -46 dBm"]["Status"] == "missed on the schematic (stretch)"
    path.write_text(TABLE.replace("| met on the schematic |", "|"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_table(path)
    path.write_text(TABLE.replace("| Row |", "| Name |"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_table(path)


def test_report_garbled_fails(tmp_path):
    print("datasheet: a report that is not JSON, or has no spec check, fails")
    path = tmp_path / "report.json"
    path.write_text("{\"verdict\": ")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_report(path)
    path.write_text(json.dumps({"verdict": "PASS", "checks": {}}))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_report(path)


def test_printed_figures():
    print("datasheet: figures printed by a bench")
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nnoise_mv_000 = 2.32461\nmargin_sigma = 6.45\n" \
           "margin_sigma = 6.5\n"
    assert datasheet.read_figures(text) == {"noise_mv_000": 2.32461, "margin_sigma": 6.5}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_figures("slicer_noise_mv = 2.3mV\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_figures("slicer_noise_mv = inf\n")


def test_cells_simulated():
    print("datasheet: extracted and schematic blocks of a bench")
    assert datasheet.cells_simulated(CELLS) == (["lna", "bias"], ["gain1"])


def test_pending_and_revision(tmp_path):
    print("datasheet: the pending list and the conversion table's revision")
    path = tmp_path / "pending"
    path.write_text("pocwake:spec:model_agreement   no model yet\n\ndatasheet    no datasheet yet\n")
    assert datasheet.read_pending(path) == [("pocwake:spec:model_agreement", "no model yet"),
                                            ("datasheet", "no datasheet yet")]
    path.write_text("datasheet\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_pending(path)
    assert datasheet.conversion_revision("| `make conversion` | lna extracted | commit 611c24b |") == "commit 611c24b"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.conversion_revision("| `make conversion` | lna extracted | yesterday |")


# Figures

@pytest.mark.parametrize("order", [("tt", "ss", "ff"), ("ff", "ss", "tt")])
def test_spread_either_order(order):
    print("datasheet: least and greatest whatever the order of the corners")
    figures = {"tt": 1.5, "ss": 1.1, "ff": 2.1}
    least, typical, greatest, missing = datasheet.spread({corner: figures[corner] for corner in order}, order)
    assert least == (1.1, "ss") and greatest == (2.1, "ff") and typical == 1.5 and missing == []


def test_spread_missing_corner():
    print("datasheet: a corner that the run left out is named, not zero")
    least, typical, greatest, missing = datasheet.spread({"ss": 3.0}, ("tt", "ss", "ff"))
    assert least == greatest == (3.0, "ss")
    assert typical is None and missing == ["tt", "ff"]
    low, mid, high = datasheet.cells((least, typical, greatest, missing), None)
    assert mid == datasheet.NOT_PRODUCED


def test_characteristics_of_a_run(tmp_path):
    print("datasheet: characteristics of a small run")
    run = write_run(tmp_path / "run")
    values = datasheet.read_values(run / "spec" / "values.csv")
    table = datasheet.read_table(run / "spec" / "table.md")
    lines = datasheet.characteristics(ROWS, values, table, run)
    s11 = next(line for line in lines if line.startswith("| s11 |"))
    assert "| -17.2 (ff) | -16.7 | -13.8 (ss) |" in s11
    assert "| met |" in s11 and "lna, bias extracted; gain1 schematic" in s11
    model = next(line for line in lines if line.startswith("| model_agreement |"))
    assert datasheet.NOT_PRODUCED in model and "| 0 " not in model
    sensitivity = next(line for line in lines if line.startswith("| sensitivity_46 |"))
    assert "missed (stretch)" in sensitivity and "16 (ff)" in sensitivity


def test_open_rows(tmp_path):
    print("datasheet: unmet rows and pending parts are listed with their figures")
    run = write_run(tmp_path / "run")
    values = datasheet.read_values(run / "spec" / "values.csv")
    table = datasheet.read_table(run / "spec" / "table.md")
    report = datasheet.read_report(run / "report.json")
    pending = [("pocwake:spec:model_agreement", "no model yet"), ("datasheet", "no datasheet yet")]
    lines = datasheet.open_rows(ROWS, values, table, report, pending)
    text = "\n".join(lines)
    assert "| sensitivity_46 | stretch row | missed (stretch) | tt 0, ss 10, ff 16 edges |" in text
    assert "| model_agreement | locked row | not measured | not produced by this run | no model yet |" in text
    assert "| datasheet | pending part |" in text
    assert "| s11 |" not in text


@pytest.mark.parametrize("reverse", [False, True])
def test_noise_worst_code(tmp_path, reverse):
    print("datasheet: the noise table takes the noisiest code in either order")
    codes = [f"{code:03b}" for code in range(8)]
    noise = {code: 2.0 + 0.01 * index for index, code in enumerate(codes)}
    noise["011"] = 2.5
    for corner in ("tt", "ss", "ff"):
        folder = tmp_path / "spec" / "noise" / corner
        folder.mkdir(parents=True)
        lines = [f"noise_mv_{code} = {noise[code]}" for code in (reversed(codes) if reverse else codes)]
        folder.joinpath("run.log").write_text("\n".join(lines + ["slicer_noise_mv = 2.5", "margin_sigma = 6"]) + "\n")
        fit = tmp_path / "spec" / "model_law" / corner
        fit.mkdir(parents=True)
        fit.joinpath("command.log").write_text("slicer_rise_mv = 70\nslicer_fall_mv = 30\n")
    lines = datasheet.noise(tmp_path)
    assert lines[2] == "| tt | 2.5 | 3 | 2 | 40 | 16.0 | 6 |"
    assert len(lines) == 5


def test_noise_without_hysteresis_fit(tmp_path):
    print("datasheet: a missing model_law fit leaves the hysteresis plainly not produced")
    folder = tmp_path / "spec" / "noise" / "tt"
    folder.mkdir(parents=True)
    lines = [f"noise_mv_{code:03b} = 2.0" for code in range(8)]
    folder.joinpath("run.log").write_text("\n".join(lines + ["slicer_noise_mv = 2.0", "margin_sigma = 6"]) + "\n")
    row = datasheet.noise(tmp_path)[2]
    assert row.count(datasheet.NOT_PRODUCED) == 2


def test_noise_missing_run(tmp_path):
    print("datasheet: a noise run that is absent is printed as such")
    lines = datasheet.noise(tmp_path)
    assert all(datasheet.NOT_PRODUCED in line for line in lines[2:])


def test_model_figures(tmp_path):
    print("datasheet: the model's figures, its row marked, and an absent model_law run")
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("gain1_db = 16.23\ndetector_error_db = 1.304\n")
    (folder / "cells.spice").write_text(CELLS)
    lines = datasheet.model(tmp_path, ROWS)
    assert "| model | Verilog-A model against lna, bias extracted; gain1 schematic, from which it is fitted |" in lines
    assert "| model.gain1_db | 16.23 |" in lines
    assert "| model.detector_error_db (row) | 1.304 |" in lines
    assert f"| model_law.* | {datasheet.NOT_PRODUCED} |" in lines


# Markers

def test_replace_between():
    print("datasheet: a generated block goes between its markers")
    text = "a\n<!-- begin noise, generated -->\nold\n<!-- end noise -->\nb\n"
    assert datasheet.replace_between(text, "noise", "new") == "a\n<!-- begin noise, generated -->\nnew\n<!-- end noise -->\nb\n"
    for broken in ("a\n<!-- end noise -->\n", "<!-- end noise -->\n<!-- begin noise -->\n",
                   "<!-- begin noise -->\n<!-- begin noise -->\n<!-- end noise -->\n"):
        with pytest.raises(datasheet.DatasheetError):
            datasheet.replace_between(broken, "noise", "new")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_between("<!-- begin noise_table -->\n<!-- end noise -->\n", "noise", "new")


# Plots

def test_s11_known_answer(tmp_path):
    print("plots: S11 in dB from a wrdata file")
    path = tmp_path / "s11.txt"
    path.write_text(" 4e8 0.06 -0.08\n 9.5e8 0.3 0.4\n")
    frequency, s11 = plots.s11_db(path)
    assert frequency.tolist() == [4e8, 9.5e8]
    assert s11 == pytest.approx([-20.0, -6.0206], abs=1e-3)
    path.write_text(" 4e8 0.06\n 9.5e8 0.3 0.4\n")
    with pytest.raises(measure.MeasureError):
        plots.s11_db(path)
    with pytest.raises(measure.MeasureError):
        plots.s11_db(tmp_path / "absent.txt")


def test_wake_traces_known_answer(tmp_path):
    print("plots: out2 about vcm_q in mV and time in us from a raw file")
    path = tmp_path / "wake.raw"
    rows = [(0.0, 0.0, 0.60, 0.55), (1e-6, 1.8, 0.50, 0.55), (2e-6, 0.0, 0.55, 0.55)]
    body = "".join(f"{index}\t{time}\n\t{flag}\n\t{out2}\n\t{vcm_q}\n" for index, (time, flag, out2, vcm_q) in enumerate(rows))
    path.write_text("Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 4\nNo. Points: 3\n"
                    "Variables:\n\t0\ttime\ttime\n\t1\tv(flag)\tvoltage\n\t2\tv(out2)\tvoltage\n\t3\tv(vcm_q)\tvoltage\n"
                    "Values:\n" + body)
    time, out2, flag = plots.wake_traces(path)
    assert time.tolist() == pytest.approx([0, 1, 2])
    assert out2.tolist() == pytest.approx([50, -50, 0])
    assert flag.tolist() == pytest.approx([0, 1.8, 0])
    path.write_text(path.read_text().replace("v(vcm_q)", "v(vref)"))
    with pytest.raises(measure.MeasureError):
        plots.wake_traces(path)


def test_png_keeps_its_caption(tmp_path):
    print("plots: the caption stored in a PNG is read back")
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(1, 1), dpi=50)
    axes.plot(np.arange(3))
    plots.save(figure, tmp_path / "small.png", "s11 bench, test run.")
    pyplot.close(figure)
    assert datasheet.png_description(tmp_path / "small.png") == "s11 bench, test run."
    assert datasheet.png_description(tmp_path / "absent.png") is None


def test_layout_must_be_the_runs(tmp_path):
    print("plots: GDS files other than the run's are refused")
    run = write_run(tmp_path / "run")
    layout = tmp_path / "layout"
    layout.mkdir()
    inputs = {}
    for block in datasheet.DRAWN:
        (layout / f"{block}.gds").write_bytes(block.encode())
        inputs[f"build/layout/{block}.gds"] = hashlib.sha256(block.encode()).hexdigest()
    report = json.loads((run / "report.json").read_text())
    report["inputs"] = inputs
    (run / "report.json").write_text(json.dumps(report))
    plots.check_layout(run, layout)
    (layout / "bias.gds").write_bytes(b"changed")
    with pytest.raises(datasheet.DatasheetError):
        plots.check_layout(run, layout)
    (layout / "bias.gds").unlink()
    with pytest.raises(datasheet.DatasheetError):
        plots.check_layout(run, layout)
