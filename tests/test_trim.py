from pathlib import Path

import pytest

from belcap import trim

CASES = Path(__file__).parent / "cases"
BEHAVIOURAL = CASES / "trim_behavioural"
MV = 1e-3


def behavioural(folder, offset, step=1e-3, jump=0.0, cm_slope=0.0):
    """Trim run on the behavioural comparator, whose threshold at code c is offset - step (c - 15.5)."""
    netlist = folder / "cells.spice"
    netlist.write_text(f".param trim_offset={offset} trim_step={step} trim_jump={jump} trim_cm_slope={cm_slope}\n"
                       + (BEHAVIOURAL / "comparator.spice").read_text())
    return trim.trim(BEHAVIOURAL / "header.spice", netlist, folder / "run")


def log_of(name):
    return (CASES / name / "trim_log.txt").read_text()


# code about the flip

def test_code_just_above_zero_threshold_is_kept(tmp_path):
    # code 19 sits at +0.2 mV and code 20 at -0.8 mV, so 19 is nearer
    values = behavioural(tmp_path, offset=3.7e-3)
    assert values["code"] == 19
    assert values["residual_0p5_mv"] == pytest.approx(0.2, abs=0.05)
    assert values["untrimmed_mv"] == pytest.approx(3.2, abs=0.05)
    assert values["half_range_mv"] == pytest.approx(15.5, abs=0.05)
    assert values["vos_untrimmed_ratio"] == pytest.approx(3.2 / 15.5, abs=0.005)


def test_code_just_below_zero_threshold_is_kept(tmp_path):
    # code 19 sits at +0.9 mV and code 20 at -0.1 mV, so 20 is nearer
    values = behavioural(tmp_path, offset=4.4e-3)
    assert values["code"] == 20
    assert values["residual_0p5_mv"] == pytest.approx(-0.1, abs=0.05)
    assert values["flip_step_mv"] == pytest.approx(1.0, abs=0.05)


def test_residual_at_low_common_mode_sets_the_figure(tmp_path):
    # 3 mV/V of common mode moves the residual at 0.1 V by 1.2 mV
    values = behavioural(tmp_path, offset=3.7e-3, cm_slope=3e-3)
    assert values["residual_0p1_mv"] == pytest.approx(0.2 + 1.2, abs=0.05)
    assert values["vos_mv"] == pytest.approx(1.4, abs=0.05)


def test_residual_at_trim_common_mode_sets_the_figure(tmp_path):
    # code 20 sits at -0.4 mV at 0.5 V, and 0.5 mV/V of common mode moves it to -0.2 mV at 0.1 V
    values = behavioural(tmp_path, offset=4.1e-3, cm_slope=0.5e-3)
    assert values["code"] == 20
    assert values["residual_0p5_mv"] == pytest.approx(-0.4, abs=0.05)
    assert values["residual_0p1_mv"] == pytest.approx(-0.2, abs=0.05)
    assert values["vos_mv"] == pytest.approx(0.4, abs=0.05)


def test_offset_past_the_range_keeps_the_end_code(tmp_path):
    values = behavioural(tmp_path, offset=20e-3)
    assert values["code"] == 31
    assert values["residual_0p5_mv"] == pytest.approx(20 - 15.5, abs=0.05)
    assert values["vos_untrimmed_ratio"] > 1


def test_transfer_that_is_not_monotonic_fails(tmp_path):
    # code 16 on jumps back by 3.6 steps, so code 13 lies below code 16
    with pytest.raises(trim.TrimError, match="not monotonic"):
        behavioural(tmp_path, offset=-3.3e-3, jump=3.6e-3)


def test_transfer_that_is_not_monotonic_exits_non_zero(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".param trim_offset=-3.3e-3 trim_step=1e-3 trim_jump=3.6e-3 trim_cm_slope=0\n"
                       + (BEHAVIOURAL / "comparator.spice").read_text())
    status = trim.main(["--header", str(BEHAVIOURAL / "header.spice"), "--netlist", str(netlist), "--dir", str(tmp_path / "run")])
    assert status != 0
    assert "not monotonic" in capsys.readouterr().err


def test_nearer_code_in_either_order():
    assert trim.nearer((19, 0.2 * MV), (20, -0.8 * MV)) == 19
    assert trim.nearer((20, -0.8 * MV), (19, 0.2 * MV)) == 19
    assert trim.nearer((19, 0.9 * MV), (20, -0.1 * MV)) == 20
    assert trim.nearer((20, -0.1 * MV), (19, 0.9 * MV)) == 20


def test_chosen_code_needs_neighbours_about_the_flip():
    thresholds = {0: 15 * MV, 16: -0.5 * MV, 31: -15 * MV, 12: 3 * MV}
    with pytest.raises(trim.TrimError, match="not neighbours"):
        trim.chosen_code(thresholds, [(8, False), (12, False), (14, True)])


def test_decision_against_a_threshold_is_not_monotonic():
    thresholds = {0: 15 * MV, 16: -0.5 * MV, 31: -15 * MV}
    with pytest.raises(trim.TrimError, match="not monotonic"):
        trim.check_monotonic(thresholds, [(20, False)])


# failures of the run

def test_missing_netlist_fails(tmp_path, capsys):
    status = trim.main(["--header", str(BEHAVIOURAL / "header.spice"), "--netlist", str(tmp_path / "absent.spice"), "--dir", str(tmp_path)])
    assert status != 0
    assert "missing netlist" in capsys.readouterr().err


def test_netlist_without_the_comparator_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cell\n.subckt other a b\n.ends\n")
    with pytest.raises(trim.TrimError, match="no subcircuit comparator"):
        trim.trim(BEHAVIOURAL / "header.spice", netlist, tmp_path)


def test_unset_signoff_variables_fail(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main([]) != 0
    assert "is not given" in capsys.readouterr().err


def recorded():
    return log_of("trim_tt_sample")


BROKEN = {
    "garbled": lambda log: log.replace("trim_search first code 0 cm 0.5 low", "trim_search first code 0 cm 0.5 lo"),
    "truncated": lambda log: log[: log.index("trim_kept")],
    "no_end": lambda log: log.replace("trim_end", ""),
    "error": lambda log: log.replace("trim_kept", "Error: no such vector xdut.lp\ntrim_kept"),
    "not_a_number": lambda log: log.replace("trim_gap 0.226863", "trim_gap nan"),
    "unbracketed": lambda log: log.replace("high -0.00015625 seen 1 1", "high -0.00015625 seen 1 0"),
    "undecided_clear": lambda log: log.replace("trim_clear_delay 2.825E-09", "trim_clear_delay 8.0E-08"),
    "undecided_many": lambda log: log.replace("trim_undecided 0 balance 1E+09", "trim_undecided 4 balance 0.01"),
    "undecided_balanced": lambda log: log.replace("trim_undecided 0 balance 1E+09", "trim_undecided 1 balance 0"),
    "small_gap": lambda log: log.replace("trim_gap 0.226863", "trim_gap 0.05"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_log_fails(case):
    with pytest.raises(trim.TrimError):
        trim.figures(trim.parse(BROKEN[case](recorded())))


def test_trimmed_offset_is_the_larger_residual_in_either_order():
    # the recorded sample sits at -0.18 mV at 0.5 V and -9.97 mV at 0.1 V; the edit moves the latter to -0.06 mV
    low_cm_larger = trim.figures(trim.parse(recorded()))
    assert low_cm_larger["vos_mv"] == pytest.approx(9.9658, abs=1e-4)
    edited = recorded().replace("low -0.00999025 high -0.0099414", "low -0.00008 high -0.00004")
    trim_cm_larger = trim.figures(trim.parse(edited))
    assert trim_cm_larger["residual_0p1_mv"] == pytest.approx(-0.06)
    assert trim_cm_larger["vos_mv"] == pytest.approx(0.17578, abs=1e-4)


def test_error_in_the_messages_fails():
    with pytest.raises(trim.TrimError, match="(?i)timestep too small"):
        trim.parse(recorded(), "doAnalyses: TRAN:  Timestep too small; time = 2e-09")


def test_undecided_comparisons_up_to_the_limit_pass():
    log = recorded().replace("trim_undecided 0 balance 1E+09", "trim_undecided 3 balance 0.002")
    assert trim.figures(trim.parse(log))["undecided"] == 3


# the extracted comparator

def test_recorded_sample_against_the_trim_step_bench():
    # the trim_step bench gives 8.8 mV of half range and a 0.97 mV step between codes 15 and 16 at tt and 0.5 V
    values = trim.figures(trim.parse(recorded()))
    assert values["half_range_mv"] == pytest.approx(8.8, rel=0.1)
    assert values["flip_step_mv"] == pytest.approx(0.97, rel=0.15)
    assert values["code"] in (15, 16)


def test_deck_holds_every_search_and_no_noise():
    text = trim.deck(Path("/h/header.spice"), Path("/n/cells.spice"))
    assert text.startswith("* comparator trim by bisection, generated by belcap trim\n")
    assert '.include "/h/header.spice"' in text and '.include "/n/cells.spice"' in text
    assert "trnoise" not in text
    for name in ("middle", "first", "last", "below", "above", "low_cm"):
        assert f"trim_search {name} " in text
    assert text.count(".control") == 1


def test_latch_difference_just_either_side_of_its_limit():
    assert trim.figures(trim.parse(recorded().replace("trim_gap 0.226863", "trim_gap 0.101")))["code"] == 16
    with pytest.raises(trim.TrimError, match="0.1 V apart"):
        trim.figures(trim.parse(recorded().replace("trim_gap 0.226863", "trim_gap 0.1")))


def test_clear_decision_just_either_side_of_the_time_limit():
    assert trim.figures(trim.parse(recorded().replace("trim_clear_delay 2.825E-09", "trim_clear_delay 7.9E-08")))
    with pytest.raises(trim.TrimError, match="clear decision"):
        trim.figures(trim.parse(recorded().replace("trim_clear_delay 2.825E-09", "trim_clear_delay 7.992E-08")))
