import json

import pytest

from ivsyncwindow import ties


def side(tau):
    return {"tau_ps": tau}


def document(wc=6.0, tp=70.0, tau=13.6, window=1.4):
    edges = {edge: {"wc_ps": wc, "tp_ps": tp, "tau_ps": tau, "window_ps": window, "fit_start": {}, "convergence": {},
                    "gate": {}, "sides": {"capture": side(tau), "reject": side(tau - 0.05)}}
             for edge in ("rise", "fall")}
    return {"corners": {"tt_0p70v_25c": {"edges": edges}}}


def rows_for(**other):
    base = ties.figures(document(), "tt_0p70v_25c", "base")
    moved = ties.figures(document(**other), "tt_0p70v_25c", "other")
    return {(row["edge"], row["figure"]): row for row in ties.compare(base, moved, "tt_0p70v_25c")}


def test_bound_is_two_ps_below_forty_ps_and_five_percent_above():
    assert ties.allowed(13.6) == 2.0
    assert ties.allowed(70.0) == pytest.approx(3.5)


@pytest.mark.parametrize("moved, exceeds", [(1.99, False), (2.01, True), (-2.01, True)])
def test_a_wc_shift_just_past_two_ps_exceeds(moved, exceeds):
    assert rows_for(wc=6.0 + moved)[("rise", "wc")]["exceeds"] is exceeds


@pytest.mark.parametrize("tp, exceeds", [(73.49, False), (73.51, True), (66.49, True)])
def test_tp_is_held_to_five_percent(tp, exceeds):
    assert rows_for(tp=tp)[("fall", "tp")]["exceeds"] is exceeds


def test_unchanged_figures_stay_within():
    assert not any(row["exceeds"] for row in rows_for().values())


def test_missing_corner_fails():
    with pytest.raises(ties.TieError, match="no entry for ss_0p63v_100c"):
        ties.figures(document(), "ss_0p63v_100c", "base")


def test_garbled_figure_fails():
    broken = document()
    broken["corners"]["tt_0p70v_25c"]["edges"]["fall"]["tau_ps"] = "13.6"
    with pytest.raises(ties.TieError, match="fall: tau = '13.6'"):
        ties.figures(broken, "tt_0p70v_25c", "base")


def test_missing_edge_figures_fail():
    broken = document()
    del broken["corners"]["tt_0p70v_25c"]["edges"]["rise"]["gate"]
    with pytest.raises(ties.TieError, match="no gate"):
        ties.figures(broken, "tt_0p70v_25c", "base")


def test_report_names_what_moved_past_the_bound():
    base = ties.figures(document(), "tt_0p70v_25c", "base")
    moved = ties.figures(document(wc=9.0), "tt_0p70v_25c", "other")
    text = ties.render("SDFHx2_ASAP7_75t_R", "tt_0p70v_25c", "SE = 0, SI = 0", "SE = 0, SI = 1", "build", "si1",
                       ties.compare(base, moved, "tt_0p70v_25c"))
    assert "Past the bound: rise wc, fall wc." in text


def test_fitted_corner_and_the_stored_corner_entry_are_two_helpers():
    # a second table.corner_entry once shadowed the char file's one and broke ivsyncwindow fit
    from ivsyncwindow import table
    assert table.fitted_corner(document(), "tt_0p70v_25c", "base")["edges"]["rise"]["wc_ps"] == 6.0
    assert table.corner_entry is not table.fitted_corner
    with pytest.raises(ValueError, match="no entry for ff_0p77v_0c"):
        table.fitted_corner(document(), "ff_0p77v_0c", "base")
