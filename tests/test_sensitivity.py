"""Sensitivity search and its page"""

import csv

import pytest

from pocwake import sensitivity


def results_file(path, rows):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, sensitivity.FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow(row)
    return path


def run_row(carrier, corner, power, errors, status="ok"):
    row = {"carrier_mhz": carrier, "corner": corner, "pav_dbm": power, "status": status, "edge_errors": errors,
           "out2_mv": 80.0 + power + 46, "lna_out_mv": 20.0, "cpu_s": 400, "commit": "commit 0123abc"}
    if status != "ok":
        row.update(edge_errors="", out2_mv="", lna_out_mv="", cpu_s="")
    return row


def complete_rows():
    rows = []
    for carrier in sensitivity.BENCHES:
        rows += [run_row(carrier, "tt", -46, 0), run_row(carrier, "tt", -48, 0), run_row(carrier, "tt", -50, 3)]
        rows += [run_row(carrier, "ss", -46, 10), run_row(carrier, "ss", -44, 0)]
        rows += [run_row(carrier, "ff", -46, 16), run_row(carrier, "ff", -44, 8), run_row(carrier, "ff", -42, 2),
                 run_row(carrier, "ff", -40, 1)]
    return rows


def model_file(path, skip=None, value="-49.2"):
    lines = ["corner,carrier_mhz,sensitivity_dbm,commit"]
    for corner in sensitivity.CORNERS:
        for carrier in sensitivity.BENCHES:
            if (corner, carrier) != skip:
                lines.append(f"{corner},{carrier},{value},4567def")
    path.write_text("\n".join(lines) + "\n")
    return path


# Known answers

def test_least_pass_with_failing_step_below():
    print("sensitivity: passes at -46 and -48, misses at -50")
    assert sensitivity.sensitivity([(-46, 0), (-48, 0), (-50, 3)]) == -48


@pytest.mark.parametrize("runs", [[(-46, 0), (-48, 0), (-50, 3)], [(-50, 3), (-48, 0), (-46, 0)],
                                  [(-48, 0), (-50, 3), (-46, 0)]])
def test_order_of_runs_does_not_matter(runs):
    print(f"sensitivity: runs in the order {runs}")
    assert sensitivity.sensitivity(runs) == -48


def test_step_up_gives_first_pass_above_the_misses():
    print("sensitivity: misses at -46 and -44, passes at -42")
    assert sensitivity.sensitivity([(-46, 10), (-44, 1), (-42, 0)]) == -42
    assert sensitivity.sensitivity([(-42, 0), (-44, 1), (-46, 10)]) == -42


def test_no_pass_gives_none():
    print("sensitivity: every step misses")
    runs = [(-46, 16), (-44, 8), (-42, 2), (-40, 1)]
    assert sensitivity.sensitivity(runs) is None
    assert sensitivity.outcome(runs) == ("none up to -40 dBm", True)


def test_pass_with_no_weaker_run_is_not_a_sensitivity():
    print("sensitivity: a lone pass bounds nothing")
    assert sensitivity.sensitivity([(-46, 0)]) is None
    assert sensitivity.outcome([(-46, 0)])[1] is False


def test_repeated_power_fails():
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.sensitivity([(-46, 0), (-46, 2), (-48, 3)])


# Steps of the search

def test_search_steps_down_from_a_pass():
    print("sensitivity: steps down while the flag passes")
    assert sensitivity.next_power([]) == -46
    assert sensitivity.next_power([(-46, 0)]) == -48
    assert sensitivity.next_power([(-48, 0), (-46, 0)]) == -50
    assert sensitivity.next_power([(-46, 0), (-48, 0), (-50, 3)]) is None


def test_search_steps_up_from_a_miss_to_the_ceiling():
    print("sensitivity: steps up while the flag misses, to -40 dBm")
    assert sensitivity.next_power([(-46, 10)]) == -44
    assert sensitivity.next_power([(-44, 2), (-46, 10)]) == -42
    assert sensitivity.next_power([(-46, 10), (-44, 0)]) is None
    assert sensitivity.next_power([(-46, 16), (-44, 8), (-42, 2), (-40, 1)]) is None


def test_search_stops_at_the_floor():
    runs = [(power, 0) for power in range(-46, -61, -2)]
    assert sensitivity.next_power(runs) is None
    assert sensitivity.outcome(runs) == ("below -60 dBm, no failing step", True)


# Reading a run

def test_figures_read_by_name():
    text = "edge_errors = 3\nout2_mv = 61.5\nlna_out_mv = 18.2\ncpu_s = 410\nms_per_step = 1.3\n"
    figures = sensitivity.read_figures(text, ["edge_errors", "out2_mv"])
    assert (figures["edge_errors"], figures["out2_mv"]) == (3, 61.5)


def test_missing_or_garbled_figure_fails():
    with pytest.raises(sensitivity.SensitivityError, match="edge_errors"):
        sensitivity.read_figures("out2_mv = 61.5\n", ["edge_errors", "out2_mv"])
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.read_figures("edge_errors = 3x\nout2_mv = 61.5\n", ["edge_errors", "out2_mv"])
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.read_figures("edge_errors = nan\nout2_mv = 61.5\n", ["edge_errors", "out2_mv"])


def test_run_at_another_power_fails(tmp_path):
    folder = tmp_path / "spec/wake_915/tt_pav_dbm_-48.0"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("edge_errors = 0\nout2_mv = 61.5\nlna_out_mv = 18.2\ncpu_s = 410\n")
    (folder / "run.log").write_text("carrier_dbm         =  -4.60000e+01\n")
    with pytest.raises(sensitivity.SensitivityError, match="-46"):
        sensitivity.run_figures(tmp_path, -48)
    (folder / "run.log").write_text("carrier_dbm         =  -4.80000e+01\n")
    assert sensitivity.run_figures(tmp_path, -48)["out2_mv"] == 61.5


def test_only_a_missed_row_explains_a_failed_exit():
    print("sensitivity: signoff sim's exit of 1 with a missed row, and with an error")
    missed = ("wake_915 ss pav_dbm=-46.0: carrier_dbm=-46, edge_errors=10, out2_mv=72.674\n"
              "row wake_915, missed on the schematic: 10 edges (at most 0) at ss pav_dbm=-46.0\n"
              "Not a sign-off. Schematic of gain1, gain2, slicer; runs in build/sensitivity/runs/915_ss_-46/spec\n")
    assert sensitivity.missed_row(missed)
    assert not sensitivity.missed_row(missed.replace("missed", "met"))
    assert not sensitivity.missed_row("row wake_915, missed on the schematic: no figure at ss\n")
    assert not sensitivity.missed_row("ngspice: simulation aborted\n")


# Results file

def test_results_round_trip(tmp_path):
    path = results_file(tmp_path / "results.csv", complete_rows())
    rows = sensitivity.read_results(path)
    assert len(rows) == 18
    assert rows[2]["edge_errors"] == 3 and rows[2]["pav_dbm"] == -50


def test_missing_results_file_fails(tmp_path):
    with pytest.raises(sensitivity.SensitivityError, match="missing"):
        sensitivity.read_results(tmp_path / "results.csv")


@pytest.mark.parametrize("change", [
    lambda text: text.replace(",-50,ok,", ",-5O,ok,", 1),
    lambda text: text.replace(",-50,ok,3,", ",-50,ok,,", 1),
    lambda text: text.replace(",-50,ok,3,", ",-50,ok,-3,", 1),
    lambda text: text.replace("pav_dbm", "power", 1),
    lambda text: text.replace(",ok,", ",done,", 1),
    lambda text: text.replace(",tt,", ",typical,", 1),
    lambda text: text + "915,ff\n",
    lambda text: text + text.splitlines()[1] + "\n",
    lambda text: text.splitlines()[0] + "\n",
])
def test_garbled_results_file_fails(tmp_path, change):
    path = results_file(tmp_path / "results.csv", complete_rows())
    path.write_text(change(path.read_text()))
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.read_results(path)


# Page

def test_page_gives_transistor_and_model_figures(tmp_path):
    rows = sensitivity.read_results(results_file(tmp_path / "results.csv", complete_rows()))
    text, complete = sensitivity.render(rows, sensitivity.read_model(model_file(tmp_path / "model.csv")))
    assert complete
    assert "| 403 | tt | -48 dBm | -49.2 dBm | 4567def |" in text
    assert "| 403 | ff | none up to -40 dBm | -49.2 dBm | 4567def |" in text
    assert "| 915 | ss | -44 dBm | -49.2 dBm | 4567def |" in text
    assert "| 915 | ff | none up to -40 dBm | -49.2 dBm | 4567def |" in text
    assert "| 915 | tt | -50 | 3 |" in text
    assert "commit 0123abc" in text


def test_page_lists_a_failed_run_and_is_incomplete(tmp_path):
    rows = complete_rows()
    rows.append(run_row(915, "ss", -42, "", status="failed: signoff sim exited with 1"))
    rows = sensitivity.read_results(results_file(tmp_path / "results.csv", rows))
    text, complete = sensitivity.render(rows, sensitivity.read_model(model_file(tmp_path / "model.csv")))
    assert not complete
    assert "| 915 | ss | run failed |" in text
    assert "failed: signoff sim exited with 1" in text


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(sensitivity.SensitivityError, match="make model-sweep"):
        sensitivity.read_model(tmp_path / "sensitivity.csv")


def test_model_without_a_corner_fails(tmp_path):
    rows = sensitivity.read_results(results_file(tmp_path / "results.csv", complete_rows()))
    model = sensitivity.read_model(model_file(tmp_path / "model.csv", skip=("ss", 915)))
    with pytest.raises(sensitivity.SensitivityError, match="915 MHz, ss"):
        sensitivity.render(rows, model)


def test_blank_model_figure_reads_as_never_clearing(tmp_path):
    print("sensitivity: a model sweep whose lobe never clears")
    path = model_file(tmp_path / "model.csv")
    path.write_text(path.read_text().replace("ss,915,-49.2", "ss,915,"))
    model = sensitivity.read_model(path)
    assert model[915, "ss"] == (None, "4567def") and model[403, "ss"] == (-49.2, "4567def")
    rows = sensitivity.read_results(results_file(tmp_path / "results.csv", complete_rows()))
    text, _ = sensitivity.render(rows, model)
    assert "| 915 | ss | -44 dBm | never clears in the sweep | 4567def |" in text


def test_garbled_model_file_fails(tmp_path):
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.read_model(model_file(tmp_path / "model.csv", value="about -49"))
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.read_model(model_file(tmp_path / "model.csv", value="-inf"))
    path = model_file(tmp_path / "model.csv")
    path.write_text(path.read_text().replace("sensitivity_dbm", "dbm"))
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.read_model(path)
    path = model_file(tmp_path / "model.csv")
    path.write_text(path.read_text() + "tt,403\n")
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.read_model(path)


def test_render_without_model_file_stops(tmp_path, monkeypatch):
    monkeypatch.setattr(sensitivity, "RESULTS", results_file(tmp_path / "results.csv", complete_rows()))
    monkeypatch.setattr(sensitivity, "MODEL", tmp_path / "missing.csv")
    monkeypatch.setattr(sensitivity, "PAGE", tmp_path / "sensitivity.md")
    monkeypatch.setattr(sensitivity, "ROOT", tmp_path)
    assert sensitivity.main(["--render"]) == 1
    assert not (tmp_path / "sensitivity.md").exists()
