import re
from pathlib import Path

import pytest

from belcap import trim

CASES = Path(__file__).parent / "cases"
BEHAVIOURAL = CASES / "trim_behavioural"
MV = 1e-3


def behavioural_netlist(folder, offset, step=1e-3, jump=0.0, cm_slope=0.0, cm_bump=0.0, memory=0.0, boost_slope=0.0):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(f".param trim_offset={offset} trim_step={step} trim_jump={jump} trim_cm_slope={cm_slope} "
                       f"trim_cm_bump={cm_bump} trim_memory={memory} trim_boost_slope={boost_slope}\n"
                       + (BEHAVIOURAL / "comparator.spice").read_text())
    return netlist


def behavioural(folder, offset, settings=trim.Settings(), **parameters):
    """Trim run on the behavioural comparator, whose threshold at code c is offset - step (c - 15.5)."""
    netlist = behavioural_netlist(folder, offset, **parameters)
    return trim.trim(BEHAVIOURAL / "header.spice", netlist, folder / "run", settings)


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


# common mode shift

def test_shift_against_the_behavioural_model(tmp_path):
    # 3 mV/V below 0.5 V puts code 19 at 0.2, 0.95, 1.4 and 1.7 mV at 0.5, 0.25, 0.1 and 0 V
    values = behavioural(tmp_path, offset=3.7e-3, cm_slope=3e-3)
    assert values["code"] == 19
    assert values["residual_0p5_mv"] == pytest.approx(0.2, abs=0.05)
    assert values["residual_0p25_mv"] == pytest.approx(0.95, abs=0.05)
    assert values["residual_0p1_mv"] == pytest.approx(1.4, abs=0.05)
    assert values["residual_0_mv"] == pytest.approx(1.7, abs=0.05)
    assert values["cm_shift_mv"] == pytest.approx(1.5, abs=0.05)
    assert values["vos_mv"] == pytest.approx(1.4, abs=0.05)


def test_largest_shift_at_the_second_common_mode(tmp_path):
    # 1 mV/V shifts 0.25, 0.4 and 0.5 mV at 0.25, 0.1 and 0 V; the bump adds 0.6 mV at 0.25 V alone
    values = behavioural(tmp_path, offset=3.7e-3, cm_slope=1e-3, cm_bump=0.6e-3)
    assert values["cm_shift_mv"] == pytest.approx(0.85, abs=0.05)


def test_largest_shift_at_zero_common_mode(tmp_path):
    # the same slope with a bump of -0.1 mV leaves 0.15 mV at 0.25 V, below the 0.5 mV at 0 V
    values = behavioural(tmp_path, offset=3.7e-3, cm_slope=1e-3, cm_bump=-0.1e-3)
    assert values["residual_0p25_mv"] == pytest.approx(0.2 + 0.15, abs=0.05)
    assert values["cm_shift_mv"] == pytest.approx(0.5, abs=0.05)


def test_shift_picks_the_largest_magnitude_in_either_order():
    residuals = {0.5: 0.2 * MV, 0.25: 0.9 * MV, 0.1: 0.5 * MV, 0.0: -0.3 * MV}
    assert trim.cm_shift(residuals) == pytest.approx(0.7 * MV)
    residuals = {0.5: 0.2 * MV, 0.25: 0.5 * MV, 0.1: 0.6 * MV, 0.0: -0.7 * MV}
    assert trim.cm_shift(residuals) == pytest.approx(0.9 * MV)


def test_shift_with_a_common_mode_missing_fails():
    with pytest.raises(trim.TrimError, match="no residual at 0 V"):
        trim.cm_shift({0.5: 0.2 * MV, 0.25: 0.9 * MV, 0.1: 0.5 * MV})


# the previous decision

def test_every_comparison_follows_a_decision_of_the_other_sign(tmp_path):
    # the model's threshold moves by -0.2 mV after a decision down and +0.2 mV after one up; the code 16
    # threshold of 3.5 mV is measured on inputs above zero, which follow -100 mV, and -3.5 mV on inputs below
    values = behavioural(tmp_path, offset=4.0e-3, memory=0.2e-3)
    assert values["untrimmed_mv"] == pytest.approx(3.5 - 0.2, abs=0.05)
    values = behavioural(tmp_path, offset=-3.0e-3, memory=0.2e-3)
    assert values["untrimmed_mv"] == pytest.approx(-3.5 + 0.2, abs=0.05)


def test_written_deck_holds_the_previous_decision(tmp_path):
    behavioural(tmp_path, offset=3.7e-3)
    text = (tmp_path / "run" / "trim.sp").read_text()
    assert "vclk clkc 0 pwl(0 0 2e-10 0 3e-10 {vdd} 4.23e-08 {vdd} 4.24e-08 0 6.27e-08 0 6.28e-08 {vdd})" in text
    assert "vtest diff previous dc 0" in text
    assert "stop when xdut.lp > 0.7 when time > 6.27e-08" in text
    control = text[text.index("delete all"):]
    # eight searches, each with a transient at the estimate, one for each way out and one in the bisection,
    # and the code bisection
    comparisons = control.split("tran $dt ")[:-1]
    assert len(comparisons) == 4 * 8 + 1
    for comparison in comparisons:
        previous = comparison[comparison.rindex("alter vtest dc = "):]
        test = previous.split("\n")[0].removeprefix("alter vtest dc = ")
        assert f"let before = -0.1 - ({test})\nif {test} < 0\nlet before = 0.1 - ({test})" in re.sub(r"\n\s+", "\n", previous)
        assert "alter @vprevious[pwl] = [ 0 $&before 5.52e-08 $&before 5.62e-08 0 ]" in previous


# searches from an estimate

def run_searches(folder):
    return trim.parse((folder / "run" / trim.LOG_NAME).read_text()).searches


def test_search_far_from_its_estimate_steps_out(tmp_path):
    # 40 mV/V of common mode puts the residual at 0.25 V 10 mV above the one at 0.5 V, 12.5 mV from its estimate
    # and four steps out
    values = behavioural(tmp_path, offset=3.7e-3, cm_slope=40e-3)
    assert values["residual_0p25_mv"] == pytest.approx(0.2 + 10, abs=0.05)
    assert values["residual_0p1_mv"] == pytest.approx(0.2 + 16, abs=0.05)
    assert values["residual_0_mv"] == pytest.approx(0.2 + 20, abs=0.05)


def comparisons(folder):
    """Comparisons of a behavioural run, each stopped by its decision, after the clear decision."""
    return (folder / "run" / trim.MESSAGES_NAME).read_text().count("condition met") - 1


def test_residual_search_that_steps_out_past_its_span_fails(tmp_path):
    # 450 mV/V puts the residual at 0.25 V at 112.7 mV, past the six steps out to 100.8 mV above its estimate of -2.3 mV
    with pytest.raises(trim.TrimError, match="search residual_0p25 .* never decided above its trip point, so the trip point lies above 98.50[0-9] mV"):
        behavioural(tmp_path, offset=3.7e-3, cm_slope=0.45)


def test_residual_search_near_the_one_before_that_steps_out_past_its_span_fails(tmp_path):
    # the bump cancels the slope at 0.25 V, so the residual at 0.1 V is searched 0.1 mV out from 0.2 mV,
    # and its 60 mV lie past the nine steps out to about 51.3 mV
    with pytest.raises(trim.TrimError, match="search residual_0p1 .* never decided above its trip point, so the trip point lies above 51.2[0-9]+ mV"):
        behavioural(tmp_path, offset=3.7e-3, cm_slope=0.15, cm_bump=-0.15 * 0.25)


def test_small_shift_searches_the_next_residual_at_the_one_before(tmp_path, monkeypatch):
    # 0.3 mV/V puts code 19 at 0.2, 0.275, 0.32 and 0.35 mV; the search from the shift finds the same residuals
    near = behavioural(tmp_path / "near", offset=3.7e-3, cm_slope=0.3e-3)
    monkeypatch.setattr(trim, "NEAR_SHIFT", 0.0)
    far = behavioural(tmp_path / "far", offset=3.7e-3, cm_slope=0.3e-3)
    for cm, expected in ((0.25, 0.275), (0.1, 0.32), (0.0, 0.35)):
        name = f"residual_{trim.cm_label(cm)}_mv"
        assert near[name] == pytest.approx(expected, abs=0.05)
        assert near[name] == pytest.approx(far[name], abs=0.05)
    assert comparisons(tmp_path / "near") <= comparisons(tmp_path / "far") - 4


@pytest.mark.parametrize("bump, near", [(0.4e-3, True), (0.6e-3, False)])
def test_shift_either_side_of_the_near_limit(tmp_path, monkeypatch, bump, near):
    # a bump at 0.25 V alone makes the shift there the bump and the shift at 0.1 V its negative; the run with
    # the present limit must take as many comparisons as the one forced to the search it should choose
    behavioural(tmp_path / "present", offset=3.7e-3, cm_bump=bump)
    counts = {}
    for forced, limit in ((True, 1e-3), (False, 0.0)):
        monkeypatch.setattr(trim, "NEAR_SHIFT", limit)
        behavioural(tmp_path / str(forced), offset=3.7e-3, cm_bump=bump)
        counts[forced] = comparisons(tmp_path / str(forced))
    assert counts[True] != counts[False]
    assert comparisons(tmp_path / "present") == counts[near]


def test_untrimmed_offset_far_out_is_found(tmp_path):
    # the first decision is at zero and the threshold of code 16 lies at 34.5 mV, five steps out
    values = behavioural(tmp_path, offset=35e-3)
    assert values["untrimmed_mv"] == pytest.approx(34.5, abs=0.05)
    assert values["code"] == 31


def test_search_that_steps_out_past_its_span_fails(tmp_path):
    # the probes from zero reach 49.6 mV, short of the 79.5 mV of code 16; -79 mV fails the same way below
    with pytest.raises(trim.TrimError, match="search middle .* never decided above its trip point, so the trip point lies above 49.600 mV"):
        behavioural(tmp_path, offset=80e-3)
    with pytest.raises(trim.TrimError, match="search middle .* never decided below its trip point, so the trip point lies below -49.600 mV"):
        behavioural(tmp_path, offset=-79e-3)


def test_every_bracket_of_a_run_is_within_its_resolution(tmp_path):
    behavioural(tmp_path, offset=4.4e-3, cm_slope=3e-3)
    searches = run_searches(tmp_path)
    assert len(searches) == 8
    for search in searches:
        resolution = trim.END_RESOLUTION if search.name in ("first", "last") else trim.RESOLUTION
        assert 0 < search.high - search.low <= resolution * 1.0001


def test_bracket_just_either_side_of_the_resolution():
    # the residual at 0.1 V is 0.0488 mV wide as recorded; the edits make it 0.0495 mV and 0.0506 mV wide
    narrow = recorded().replace("low -0.00968265 high -0.00963382", "low -0.00968265 high -0.00963315")
    assert trim.figures(trim.parse(narrow))["residual_0p1_mv"] == pytest.approx(-9.6579, abs=1e-3)
    wide = recorded().replace("low -0.00968265 high -0.00963382", "low -0.00968265 high -0.00963205")
    with pytest.raises(trim.TrimError, match="search residual_0p1 ended 0.0506 mV wide"):
        trim.figures(trim.parse(wide))


def test_end_bracket_just_either_side_of_its_resolution():
    # code 0 is 0.1875 mV wide as recorded, against 0.2 mV; the edits make it 0.2010 mV and 0.2030 mV wide
    narrow = recorded().replace("low 0.00911329 high 0.00930079", "low 0.00911329 high 0.00931429")
    assert trim.figures(trim.parse(narrow))["half_range_mv"] > 0
    wide = recorded().replace("low 0.00911329 high 0.00930079", "low 0.00911329 high 0.00931629")
    with pytest.raises(trim.TrimError, match="search first ended 0.2030 mV wide"):
        trim.figures(trim.parse(wide))


def test_code_just_above_zero_is_bounded_by_the_zero_decision(tmp_path):
    # code 19 sits at +0.01 mV, within the resolution of zero, and its bracket must not pass below zero
    values = behavioural(tmp_path, offset=3.51e-3)
    below = [search for search in run_searches(tmp_path) if search.name == "below"][0]
    assert below.code == 19 and below.low == 0 and below.high <= trim.RESOLUTION
    assert values["code"] == 19
    assert 0 < values["residual_0p5_mv"] <= 0.05


def test_code_just_below_zero_is_bounded_by_the_zero_decision(tmp_path):
    # code 20 sits at -0.01 mV, and its bracket must not pass above zero
    values = behavioural(tmp_path, offset=4.49e-3)
    above = [search for search in run_searches(tmp_path) if search.name == "above"][0]
    assert above.code == 20 and above.high == 0 and above.low >= -trim.RESOLUTION
    assert values["code"] == 20
    assert -0.05 <= values["residual_0p5_mv"] < 0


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
    netlist = behavioural_netlist(tmp_path, offset=-3.3e-3, jump=3.6e-3)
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
    "not_a_number": lambda log: log.replace("trim_gap 0.22029", "trim_gap nan"),
    "unbracketed": lambda log: log.replace("high -0.000117187 seen 1 1", "high -0.000117187 seen 1 0"),
    "undecided_clear": lambda log: log.replace("trim_clear_delay 2.82312E-09", "trim_clear_delay 8.0E-08"),
    "undecided_many": lambda log: log.replace("trim_undecided 0 balance 1E+09", "trim_undecided 4 balance 0.01"),
    "undecided_balanced": lambda log: log.replace("trim_undecided 0 balance 1E+09", "trim_undecided 1 balance 0"),
    "small_gap": lambda log: log.replace("trim_gap 0.22029", "trim_gap 0.05"),
    "residual_0p25_missing": lambda log: re.sub(r"^trim_search residual_0p25 .*\n", "", log, flags=re.MULTILINE),
    "residual_0_missing": lambda log: re.sub(r"^trim_search residual_0 .*\n", "", log, flags=re.MULTILINE),
    "residual_0p1_garbled": lambda log: log.replace("residual_0p1 code 16 cm 0.1 low", "residual_0p1 code 16 cm 0.1 lo"),
    "residual_0_wrong_cm": lambda log: log.replace("residual_0 code 16 cm 0 low", "residual_0 code 16 cm 0.1 low"),
    "residual_0p25_wrong_code": lambda log: log.replace("residual_0p25 code 16", "residual_0p25 code 17"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_log_fails(case):
    with pytest.raises(trim.TrimError):
        trim.figures(trim.parse(BROKEN[case](recorded())))


def test_trimmed_offset_is_the_larger_residual_in_either_order():
    # the recorded sample sits at -0.14 mV at 0.5 V and -9.66 mV at 0.1 V; the edit moves the latter to -0.06 mV
    low_cm_larger = trim.figures(trim.parse(recorded()))
    assert low_cm_larger["vos_mv"] == pytest.approx(9.6582, abs=1e-4)
    edited = recorded().replace("low -0.00968265 high -0.00963382", "low -0.00008 high -0.00004")
    trim_cm_larger = trim.figures(trim.parse(edited))
    assert trim_cm_larger["residual_0p1_mv"] == pytest.approx(-0.06)
    assert trim_cm_larger["vos_mv"] == pytest.approx(0.13672, abs=1e-4)


def test_recorded_shift_is_the_largest_against_the_trim_common_mode():
    # -3.53, -9.66 and -19.69 mV at 0.25, 0.1 and 0 V against -0.14 mV; the edit moves 0 V to -0.15 mV
    values = trim.figures(trim.parse(recorded()))
    assert values["cm_shift_mv"] == pytest.approx(19.6923 - 0.1367, abs=1e-3)
    edited = recorded().replace("low -0.0197167 high -0.0196679", "low -0.000175 high -0.000125")
    assert trim.figures(trim.parse(edited))["cm_shift_mv"] == pytest.approx(9.6582 - 0.1367, abs=1e-3)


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


def test_deck_searches_each_residual_near_the_one_before_after_a_small_shift():
    text = trim.deck(Path("/h/header.spice"), Path("/n/cells.spice"))
    for cm, reach in ((0.25, 1.6e-3), (0.1, 0.4e-3), (0.0, 0.8e-3)):
        name = f"residual_{trim.cm_label(cm)}"
        search = text[text.index(f"alter vcm dc = {cm:g}\n"):text.index(f"* {name}: bisection")]
        assert f"let first_reach = {reach:g}\nif abs($shift) < 0.0005\n  let estimate = $t_previous\n  let first_reach = 0.0001\nend\n" in search
        assert "let reach = first_reach\nlet out = 0\nrepeat 9\n  if out < 0.05\n" in search


def test_deck_holds_every_search_and_no_noise():
    text = trim.deck(Path("/h/header.spice"), Path("/n/cells.spice"))
    assert text.startswith("* comparator trim by bisection, generated by belcap trim\n")
    assert '.include "/h/header.spice"' in text and '.include "/n/cells.spice"' in text
    assert "trnoise" not in text
    for name in ("middle", "first", "last", "below", "above", "residual_0p25", "residual_0p1", "residual_0"):
        assert f"trim_search {name} " in text
    assert text.count(".control") == 1


def test_latch_difference_just_either_side_of_its_limit():
    assert trim.figures(trim.parse(recorded().replace("trim_gap 0.22029", "trim_gap 0.101")))["code"] == 16
    with pytest.raises(trim.TrimError, match="0.1 V apart"):
        trim.figures(trim.parse(recorded().replace("trim_gap 0.22029", "trim_gap 0.1")))


def test_clear_decision_just_either_side_of_the_time_limit():
    # the clear decision is the first of the run, so it has the 42 ns for which CLKC is high
    assert trim.figures(trim.parse(recorded().replace("trim_clear_delay 2.82312E-09", "trim_clear_delay 4.19E-08")))
    with pytest.raises(trim.TrimError, match="clear decision"):
        trim.figures(trim.parse(recorded().replace("trim_clear_delay 2.82312E-09", "trim_clear_delay 4.196E-08")))


def test_steps_out_reach_just_past_the_span():
    for span, reach in ((40e-3, 1.6e-3), (25e-3, 1.6e-3), (10e-3, 0.1e-3), (50e-3, 0.4e-3), (3.2e-3, 1.6e-3)):
        count = trim.widenings(span, reach)
        assert reach * (2**count - 1) >= span > reach * (2**(count - 1) - 1)


# settled supply

SETTLED = trim.Settings(settle_node="xdut.boost")


def settled_log(value):
    return recorded().replace("trim_clear_delay", f"trim_settled {value}\ntrim_clear_delay", 1)


def test_deck_without_a_settle_node_has_no_settling_run():
    text = trim.deck(Path("/h/header.spice"), Path("/n/cells.spice"))
    for absent in (".ic", "alterparam", "reset", "vsettling", "settle_start", "trim_settled"):
        assert absent not in text
    assert "vclk clkc 0 pwl(" in text


def test_deck_with_a_settle_node_settles_before_every_search():
    text = trim.deck(Path("/h/header.spice"), Path("/n/cells.spice"), SETTLED)
    assert ".param settle_start=1.5 settle_clock={vdd}\n" in text
    assert ".ic v(xdut.boost)={settle_start}\n" in text
    assert "vclk clkc settling pwl(" in text
    assert "vsettling settling 0 pulse(0 {settle_clock} 2e-10 1e-10 1e-10 4.2e-08 6.25e-08)\n" in text
    control = text[text.index(".control"):]
    settling = control[:control.index("reset\n")]
    assert "alter @vclk[pwl] = [ 0 0 1 0 ]\ntran 2e-10 3e-06\n" in settling
    assert "meas tran settled avg v(xdut.boost) from=2.75e-06 to=3e-06\n" in settling
    assert "alterparam settle_start = $settled\nalterparam settle_clock = 0\n" in settling
    assert settling.count("\ntran ") == 1
    assert "stop when" not in settling
    later = control[control.index("reset\n"):]
    assert "trim_settled" not in later and "alterparam" not in later
    assert later.index(f"tran {trim.CLEAR_STEP:g} ") < later.index("trim_search middle")


def test_run_with_a_settle_node_compares_from_the_settled_value(tmp_path):
    # 2 mV a volt of boost: settled near 1.68 V, code 16 sits 3.4 mV above its 3.2 mV without the boost;
    # without settling the boost only starts to rise in each comparison
    values = behavioural(tmp_path, offset=3.7e-3, settings=SETTLED, boost_slope=2e-3)
    assert 1.6 < values["settled_v"] < 1.75
    assert values["untrimmed_mv"] == pytest.approx(3.2 + 2 * values["settled_v"], abs=0.05)
    values = behavioural(tmp_path, offset=3.7e-3, boost_slope=2e-3)
    assert "settled_v" not in values
    assert values["untrimmed_mv"] < 3.2 + 0.5


def test_settle_node_that_the_netlist_lacks_fails(tmp_path):
    with pytest.raises(trim.TrimError):
        behavioural(tmp_path, offset=3.7e-3, settings=trim.Settings(settle_node="xdut.absent"))


def test_settled_value_just_inside_either_bound_passes():
    for value in ("0.5", "1.8", "1.70123"):
        values = trim.figures(trim.parse(settled_log(value)), SETTLED)
        assert values["settled_v"] == pytest.approx(float(value))


@pytest.mark.parametrize("value", ["0.4999", "1.8001"])
def test_settled_value_just_outside_a_bound_fails(value):
    with pytest.raises(trim.TrimError, match=f"settled at {value} V, outside 0.5 V to 1.8 V"):
        trim.figures(trim.parse(settled_log(value)), SETTLED)


def test_missing_settled_value_fails():
    with pytest.raises(trim.TrimError, match="no settled value of xdut.boost"):
        trim.figures(trim.parse(recorded()), SETTLED)


@pytest.mark.parametrize("line", ["trim_settled", "trim_settled $settled", "trim_settled nan", "trim_settled 1.7 V",
                                  "trim_settled 1.7\ntrim_settled 1.7"])
def test_garbled_settled_value_fails(line):
    log = recorded().replace("trim_clear_delay", f"{line}\ntrim_clear_delay", 1)
    with pytest.raises(trim.TrimError):
        trim.figures(trim.parse(log), SETTLED)


def test_settled_value_without_a_settle_node_fails():
    with pytest.raises(trim.TrimError, match="no settle node"):
        trim.figures(trim.parse(settled_log("1.7")))


def test_settle_node_that_is_not_a_name_is_refused(tmp_path, capsys):
    status = trim.main(["--header", str(BEHAVIOURAL / "header.spice"), "--netlist", str(BEHAVIOURAL / "comparator.spice"),
                        "--dir", str(tmp_path), "--settle-node", "xdut.boost)"])
    assert status == 2
    assert "not a node name" in capsys.readouterr().err


def test_empty_settle_node_runs_without_settling(tmp_path, capsys):
    netlist = behavioural_netlist(tmp_path, offset=3.7e-3)
    status = trim.main(["--header", str(BEHAVIOURAL / "header.spice"), "--netlist", str(netlist), "--dir", str(tmp_path / "run"),
                        "--settle-node", ""])
    assert status == 0
    assert "settled_v" not in capsys.readouterr().out
    assert "vsettling" not in (tmp_path / "run" / trim.DECK_NAME).read_text()
