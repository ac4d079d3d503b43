"""Conversion table from the trim bench's output"""

import subprocess

import pytest

from pocwake import conversion, trim


def bench_output(skip=None, garble=None, best="3"):
    lines = ["trim: code 0 at 403 MHz: 26.0 mV"]
    for code in trim.CODES:
        for name, value in ((f"conv_403_mv_c{code}", 20 + code), (f"conv_950_mv_c{code}", 10 + code),
                            (f"noise_uv_c{code}", 40 - code)):
            if name != skip:
                lines.append(f"{name} = {'x1' if name == garble else value}")
    lines.append(f"best_code = {best}")
    lines.append("pair_noise_uv = 37")
    return "\n".join(lines) + "\n"


# Reading a run

def test_reads_every_code():
    print("conversion: a complete run")
    table, chosen = conversion.read_figures(bench_output(), "tt")
    assert chosen == 3
    assert table[3] == {"conv_403_mv": 23.0, "conv_950_mv": 13.0, "noise_uv": 37.0}
    assert table[0]["noise_uv"] == 40.0
    assert table[7]["conv_950_mv"] == 17.0


def test_line_order_does_not_matter():
    print("conversion: the same run with its lines reversed")
    lines = bench_output().splitlines()
    table, chosen = conversion.read_figures("\n".join(reversed(lines)) + "\n", "tt")
    assert (table, chosen) == conversion.read_figures(bench_output(), "tt")


def test_missing_figure_fails():
    print("conversion: a code's noise missing")
    with pytest.raises(ValueError):
        conversion.read_figures(bench_output(skip="noise_uv_c5"), "ss")


@pytest.mark.parametrize("name", ["conv_950_mv_c2", "conv_403_mv_c0", "noise_uv_c7"])
def test_garbled_figure_fails(name):
    print(f"conversion: {name} garbled")
    with pytest.raises(ValueError):
        conversion.read_figures(bench_output(garble=name), "ff")


@pytest.mark.parametrize("best", ["8", "x", "nan"])
def test_garbled_choice_fails(best):
    print(f"conversion: best_code {best}")
    with pytest.raises(ValueError):
        conversion.read_figures(bench_output(best=best), "tt")


def test_empty_run_fails():
    print("conversion: an empty run")
    with pytest.raises(ValueError):
        conversion.read_figures("", "tt")


# The document

def test_table_rows_and_choices():
    print("conversion: table of a known run")
    tables, chosen = {}, {}
    for corner, best in zip(conversion.CORNERS, ("3", "1", "6")):
        tables[corner], chosen[corner] = conversion.read_figures(bench_output(best=best), corner)
    text = conversion.markdown(tables, chosen, "commit abc1234", ["lna"])
    assert "| 3 | 3.750 | 23.00* | 23.00 | 23.00 | 13.00* | 13.00 | 13.00 |" in text
    assert "| 6 | 34.0 | 34.0 | 34.0 |" in text
    assert "| commit abc1234 |" in text
    assert "| lna extracted, the others schematic |" in text
    assert "inside the code range at all three corners" in text


def test_edge_choice_is_reported():
    print("conversion: the maximum on the range's edge at ff")
    tables, chosen = {}, {}
    for corner, best in zip(conversion.CORNERS, ("3", "4", "7")):
        tables[corner], chosen[corner] = conversion.read_figures(bench_output(best=best), corner)
    text = conversion.markdown(tables, chosen, "uncommitted tree, to be rerun at commit", [])
    assert "edge of the code range at ff," in text
    assert "| schematics | uncommitted tree, to be rerun at commit |" in text


def test_changed_tree_is_named(tmp_path):
    print("conversion: a tree with a change")
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    (tmp_path / "file.txt").write_text("one\n")
    git = ["git", "-C", str(tmp_path), "-c", "user.name=test", "-c", "user.email=test@localhost"]
    subprocess.run(git + ["add", "file.txt"], check=True)
    subprocess.run(git + ["commit", "-q", "-m", "one"], check=True)
    assert conversion.revision(tmp_path).startswith("commit ")
    (tmp_path / "file.txt").write_text("two\n")
    assert conversion.revision(tmp_path) == "uncommitted tree, to be rerun at commit"
