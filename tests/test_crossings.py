"""Summary of one crossing run"""

from pocwake import crossings

FIGURES = "lna_ac ff_passives_high: lna_ma=1.4401, gm_rs=1.4025"
MET = "row lna_current, met on the schematic: 1.440138 mA (at most 2) at ff_passives_high"
MISSED = "row lna_gm_rs, missed on the schematic: 1.402549 (at least 1.5) at ff_passives_high"


def test_met_run_gives_figures_and_rows():
    figures, rows = crossings.summary("lna_ac", "ff_passives_high", 0, [FIGURES, MET])
    assert figures == "lna_ma=1.4401, gm_rs=1.4025"
    assert rows == [MET[4:]]


def test_missed_row_keeps_the_figures():
    figures, rows = crossings.summary("lna_ac", "ff_passives_high", 1, [FIGURES, MET, MISSED])
    assert figures == "lna_ma=1.4401, gm_rs=1.4025"
    assert rows == [MET[4:], MISSED[4:]]


def test_exit_one_without_a_missed_row_is_a_failed_run():
    figures, _ = crossings.summary("lna_ac", "ff_passives_high", 1, [FIGURES, MET, "Error: deck not found"])
    assert figures == "run failed (exit 1): Error: deck not found"


def test_crash_is_a_failed_run_even_with_figures():
    figures, _ = crossings.summary("lna_ac", "ff_passives_high", 2, [FIGURES, MISSED])
    assert figures.startswith("run failed (exit 2)")


def test_no_figures_is_a_failed_run():
    figures, _ = crossings.summary("lna_ac", "ff_passives_high", 0, [MET])
    assert figures == "run failed (exit 0): no figures printed"


def test_figures_of_another_corner_are_not_taken():
    figures, _ = crossings.summary("lna_ac", "ss_hot", 0, [FIGURES, MET])
    assert figures == "run failed (exit 0): no figures printed"
