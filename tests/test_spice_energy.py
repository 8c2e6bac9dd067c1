import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from belcap import energy_command, engine, spice_energy
from belcap import scheme as schemes

CASES = Path(__file__).parent / "cases"
GOOD = CASES / "spice_energy_good"
LINE = re.compile(r"^[a-z][\w.]* = \S+( [^(]+?)?  \(.+\)$")
KIT_UNIT = 9.245e-15
NS = 1e-9


def split_code_five():
    # worked by hand in the engine tests: VINP 0.65, VINN 0.35, code 5, the reset draws 0.25 from Vref
    scheme = schemes.split(3)
    return engine.run(scheme, engine.Array.build(scheme), vdiff=[0.3])


def sources(text):
    """Points of every independent source of a stimulus, by name."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(v\S+) \S+ 0 (?:dc (\S+)|pwl\((.*)\))", line)
        if match:
            if match.group(2) is not None:
                found[match.group(1)] = [(0.0, float(match.group(2)))]
            else:
                values = [float(value) for value in match.group(3).split()]
                found[match.group(1)] = list(zip(values[::2], values[1::2]))
    return found


def assert_points(actual, expected):
    assert len(actual) == len(expected)
    for (time, value), (time_expected, value_expected) in zip(actual, expected):
        assert time == pytest.approx(time_expected, abs=1e-15)
        assert value == pytest.approx(value_expected)


# integration

def test_period_charge_by_hand():
    # each sample holds over the interval that ends at it, so (0, 3] carries 2 uA and (3, 6] -1 uA then 0
    time = np.array([0, 1, 2, 3, 4, 5, 6]) * NS
    current = np.array([0, 2, 2, 2, -1, -1, 0]) * 1e-6
    charge = spice_energy.period_charge(time, current, np.array([0, 3, 4.5, 6]) * NS)
    assert charge == pytest.approx(np.array([6, -1.5, -0.5]) * 1e-15)
    assert charge.sum() == pytest.approx(4e-15)


def test_per_period_clipping_on_a_hand_made_record():
    # Two-bit monotonic, nine periods of 62.5 ns with the input period first, unit 125 fF.
    # Vref delivers 2 uA through comparison period 4 (1 C Vref) and takes 1 uA back in the
    # reset, period 6 (-0.5, clipped). Vcm takes 1 uA back in period 5 (-0.5, clipped) and
    # delivers 1 uA in the reset (0.5 C Vref at 0.5 V, 0.25 C Vref^2).
    conversions = engine.run(schemes.monotonic(2), engine.Array.build(schemes.monotonic(2)), vdiff=[0.75])
    time = np.arange(0, 562.5 + 0.25, 0.5) * NS
    period = np.floor((time - 0.25 * NS) / (62.5 * NS)).astype(int) - 1
    vref = np.select([period == 4, period == 6], [-2e-6, 1e-6], 0.0)
    vcm = np.select([period == 5, period == 6], [1e-6, -1e-6], 0.0)
    record = spice_energy.Record(time, {"i(vref)": vref, "i(vcm)": vcm})

    charge = spice_energy.drawn_charge(record, conversions, 125e-15)
    expected = np.zeros((1, 8, 2))
    expected[0, 4, 0] = 1.0
    expected[0, 6, 0] = -0.5
    expected[0, 5, 1] = -0.5
    expected[0, 6, 1] = 0.5
    assert charge == pytest.approx(expected, abs=1e-12)

    _model, spice = spice_energy.compare(conversions, charge)
    assert spice["conversion_vref"] == pytest.approx(1.0)
    assert spice["conversion_vcm"] == pytest.approx(0.0)
    assert spice["reset_vref"] == pytest.approx(0.0)
    assert spice["reset_vcm"] == pytest.approx(0.25)
    assert spice["cycle"] == pytest.approx(1.25)
    assert spice["net_cycle"] == pytest.approx(1.0 - 0.5 + 0.5 * (0.5 - 0.5))


def test_a_record_that_stops_early_misses_a_period():
    time = np.array([0, 1, 2, 3, 4]) * NS
    with pytest.raises(spice_energy.SpiceEnergyError, match="period 1 .* is cut or missing"):
        spice_energy.period_charge(time, np.ones(5), np.array([0, 3, 6]) * NS)


def test_a_period_without_samples_fails():
    time = np.array([0, 1, 2, 7]) * NS
    with pytest.raises(spice_energy.SpiceEnergyError, match="period 1 .* holds no sample"):
        spice_energy.period_charge(time, np.ones(4), np.array([0, 3, 6, 7]) * NS)


# stimulus and netlist

def test_three_bit_split_stimulus_by_hand():
    # The input period takes 0 to 62.5 ns, so engine period k starts at (k + 1) 62.5 ns.
    # Step 1 moves P's Cm to Vcm and P's Cl to Gnd when CLKC falls in period 4 (354.5 ns),
    # step 2 moves N's Cm to Vcm in period 5 (417 ns), and the reset in period 7 (500 ns)
    # restores every plate. A switch opens 1 ns after its edge and the next closes 0.5 ns later.
    conversions = split_code_five()
    assert conversions.codes.tolist() == [5]
    found = sources(spice_energy.stimulus(conversions))

    def opening_then_closing(move, reset):
        return [(0, 1), (move, 1), (move + 0.1, 0), (reset + 0.5, 0), (reset + 0.6, 1)]

    def closing_then_opening(move, reset):
        return [(0, 0), (move + 0.5, 0), (move + 0.6, 1), (reset, 1), (reset + 0.1, 0)]

    expected = {
        "vdrive_p_msb_0_ref": opening_then_closing(355.5, 501),
        "vdrive_p_msb_0_cm": closing_then_opening(355.5, 501),
        "vdrive_p_msb_0_gnd": [(0, 0)],
        "vdrive_p_lsb_0_ref": [(0, 0)],
        "vdrive_p_lsb_0_cm": opening_then_closing(355.5, 501),
        "vdrive_p_lsb_0_gnd": closing_then_opening(355.5, 501),
        "vdrive_n_msb_0_ref": opening_then_closing(418, 501),
        "vdrive_n_msb_0_cm": closing_then_opening(418, 501),
        "vdrive_n_msb_0_gnd": [(0, 0)],
        "vdrive_n_lsb_0_ref": [(0, 0)],
        "vdrive_n_lsb_0_cm": [(0, 1)],
        "vdrive_n_lsb_0_gnd": [(0, 0)],
        "vsample": [(0, 1), (312.7, 1), (312.8, 0)],
        "vconnect": [(0, 0), (313.0, 0), (313.1, 1), (563.0, 1), (563.1, 0)],
    }
    for name, points in expected.items():
        assert_points(found[name], [(time * NS, value) for time, value in points])
    assert found["vin_p"] == [(0.0, pytest.approx(0.65))]
    assert found["vin_n"] == [(0.0, pytest.approx(0.35))]
    assert found["vref"] == [(0.0, 1.0)] and found["vcm"] == [(0.0, 0.5)]


def test_stimulus_follows_the_engine_levels_and_timing():
    scheme = schemes.split(3)
    conversions = engine.run(scheme, engine.Array.build(scheme), vdiff=[0.3, -0.5])
    text = spice_energy.stimulus(conversions)
    found = sources(text)
    times = spice_energy.segment_times(conversions)
    levels = spice_energy.segment_levels(conversions)

    # a switch is closed in every segment where the engine puts its plate at its source
    for side in range(2):
        for index, (subarray, position, _weight) in enumerate(scheme.groups):
            for node, level in (("ref", 1.0), ("cm", 0.5), ("gnd", 0.0)):
                points = found[f"vdrive_{spice_energy.group_label(side, subarray, position)}_{node}"]
                middles = times + 10 * NS
                closed = np.interp(middles, [time for time, _ in points], [value for _, value in points]) > 0.5
                assert np.array_equal(closed, levels[:, side, index] == level)

    # the second code's input moves in its own input period, with the sampling switches closed
    length = spice_energy.conversion_length(3)
    assert found["vin_p"][1:] == [(pytest.approx(length + 5 * NS), pytest.approx(0.65)),
                                  (pytest.approx(length + 25 * NS), pytest.approx(0.25))]
    assert "sconnect_p_lsb top_p_msb top_p_lsb connect 0 switch" in text.splitlines()
    assert "sdrive_n_lsb_0_gnd bottom_n_lsb_0 0 drive_n_lsb_0_gnd 0 switch" in text.splitlines()


def test_array_repeats_the_unit_weight_times():
    scheme = schemes.monotonic(4)
    array = engine.Array.build(scheme, top_per_unit=0.10, bottom_per_unit=0.15)
    text = spice_energy.array_netlist(array, KIT_UNIT)
    lines = text.splitlines()
    assert lines[0] == "* monotonic capacitor array, generated by belcap energy --spice"
    instances = [line.split() for line in lines[1:]]
    assert len(instances) == 2 * 8
    for side in "pn":
        for position, weight in enumerate((4, 2, 1, 1)):
            group = [fields for fields in instances if fields[2] == f"bottom_{side}_main_{position}"]
            assert len(group) == weight
            assert len({fields[0] for fields in group}) == weight
            for fields in group:
                assert fields[1] == f"top_{side}_main" and fields[3] == "dac_unit"
                parameters = dict(field.split("=") for field in fields[4:])
                assert set(parameters) == {"w", "l", "cpb", "cpt"}
                assert float(parameters["cpb"]) == pytest.approx(0.15 * KIT_UNIT)
                assert float(parameters["cpt"]) == pytest.approx(0.10 * KIT_UNIT)
    assert not re.search(r"\bm\s*=|\bmult\s*=", text, re.IGNORECASE)


def test_top_parasitic_is_shared_over_the_units_of_its_sub_array():
    scheme = schemes.split(5)
    array = engine.Array.build(scheme, top=[[0.2, 0.1], [0.2, 0.1]])
    text = spice_energy.array_netlist(array, KIT_UNIT)
    shares = {(fields[1], fields[-1]) for fields in (line.split() for line in text.splitlines()[1:])}
    assert shares == {(f"top_{side}_{subarray}", f"cpt={spice_energy.number(share * KIT_UNIT)}")
                      for side in "pn" for subarray, share in (("msb", 0.05), ("lsb", 0.025))}


def test_unit_netlist_holds_one_kit_device_and_no_multiplier():
    text = spice_energy.UNIT_NETLIST.read_text()
    devices = [line for line in text.splitlines() if "sky130_fd_pr__cap_mim_m3_1" in line and not line.startswith("*")]
    assert devices == ["xmim top bottom sky130_fd_pr__cap_mim_m3_1 w={w} l={l}"]
    assert ".subckt dac_unit top bottom" in text
    assert not re.search(r"\bm\s*=|\bmult\s*=", text, re.IGNORECASE)


def test_array_with_mismatched_weights_is_refused():
    scheme = schemes.split(3)
    array = engine.Array.build(scheme, capacitance=[[1.1, 1], [1, 1]])
    with pytest.raises(spice_energy.SpiceEnergyError, match="nominal weights"):
        spice_energy.array_netlist(array, KIT_UNIT)


# ngspice output

def test_recorded_run_matches_the_hand_calculation():
    charge, deviation = spice_energy.read_run(GOOD, split_code_five(), KIT_UNIT)
    expected = np.zeros((1, 9, 2))
    expected[0, 7] = [0.25, -0.25]
    assert charge == pytest.approx(expected, abs=1e-3)
    assert deviation < 1e-4


def good_record():
    return spice_energy.read_record(GOOD / "record.txt", spice_energy.record_names(schemes.split(3)))


@pytest.mark.parametrize("column", ["v(top_p_msb)", "v(top_p_lsb)", "v(top_n_msb)", "v(top_n_lsb)"])
def test_one_top_plate_off_the_engine_is_found(column):
    record = good_record()
    record.columns[column] = record.columns[column] + 0.01
    assert spice_energy.top_deviation(record, split_code_five()) == pytest.approx(0.01, abs=1e-4)


@pytest.mark.parametrize("offsets", [(0.01, 0.02), (0.02, 0.01), (-0.02, 0.01), (0.01, -0.02)])
def test_top_deviation_picks_the_worse_side_in_either_order(offsets):
    record = good_record()
    for side, offset in zip("pn", offsets):
        record.columns[f"v(top_{side}_lsb)"] = record.columns[f"v(top_{side}_lsb)"] + offset
    assert spice_energy.top_deviation(record, split_code_five()) == pytest.approx(0.02, abs=1e-4)


# broken copies of the good run

def replaced(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def truncated(log, lines):
    # cut after the second field of line 302
    return log, lines[:301] + [lines[301][:40]]


def garbled(log, lines):
    # i(vcm) of line 201 overwritten
    fields = lines[200].split()
    fields[2] = "*" * 15
    return log, lines[:200] + [" " + "  ".join(fields) + " \n"] + lines[201:]


def no_record(log, lines):
    return log, None


def no_end(log, lines):
    return log[:log.index(spice_energy.END_MARK)], lines


def timestep(log, lines):
    # aborted after 300 samples
    aborted = ('doAnalyses: TRAN:  Timestep too small; time = 3.55e-07, timestep = 1.25e-22: trouble with node "bottom_p_msb_0"\n'
               "\ntran simulation(s) aborted")
    return replaced(log, "No. of Data Rows : 486", aborted), lines[:301]


def missing_period(log, lines):
    # cut after 420 samples, before the end of period 7
    return replaced(log, "No. of Data Rows : 486", "No. of Data Rows : 420"), lines[:421]


def broken_copy(folder, breaking):
    shutil.copytree(GOOD, folder)
    log_path = folder / spice_energy.LOG_NAME
    record_path = folder / "record.txt"
    log, lines = breaking(log_path.read_text(), record_path.read_text().splitlines(keepends=True))
    log_path.write_text(log)
    if lines is None:
        record_path.unlink()
    else:
        record_path.write_text("".join(lines))
    return folder


@pytest.mark.parametrize(
    "breaking, message",
    [
        (truncated, "line 302: 2 fields instead of 7"),
        (garbled, "line 201: .* is not a row of numbers"),
        (no_record, "ngspice wrote no .*record.txt"),
        (no_end, "stopped before the end of its run"),
        (timestep, "Timestep too small"),
        (missing_period, "period 7 .* is cut or missing"),
    ],
)
def test_bad_output_fails(tmp_path, breaking, message):
    folder = broken_copy(tmp_path / breaking.__name__, breaking)
    with pytest.raises(spice_energy.SpiceEnergyError, match=message):
        spice_energy.read_run(folder, split_code_five(), KIT_UNIT)


def test_missing_run_fails(tmp_path):
    with pytest.raises(spice_energy.SpiceEnergyError, match="ngspice wrote no .*ngspice_log.txt"):
        spice_energy.read_run(tmp_path / "missing", split_code_five(), KIT_UNIT)


def test_crashing_run_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* run without its array\n.include array.sp\n.control\ntran 1n 10n\n.endc\n.end\n")
    with pytest.raises(spice_energy.SpiceEnergyError, match="ngspice exited 1"):
        spice_energy.run_ngspice(tmp_path)
    assert (tmp_path / spice_energy.LOG_NAME).is_file()


# acceptance

@pytest.mark.parametrize(
    "model, spice, passes",
    [(109.99, 100.0, True), (110.01, 100.0, False), (90.01, 100.0, True), (89.99, 100.0, False),
     (100.0, 100.0, True), (0.0, 0.0, True), (0.01, 0.0, False)],
)
def test_limit_either_side_of_ten_percent(model, spice, passes):
    assert spice_energy.difference(model, spice)[1] is passes


@pytest.mark.parametrize("ratio, verdict", [(1.0999, "PASS"), (1.1001, "FAIL"), (0.9001, "PASS"), (0.8999, "FAIL")])
def test_report_verdict_either_side_of_ten_percent(ratio, verdict):
    spice = {key: 50.0 for key, _how in spice_energy.COMPARED}
    model = dict(spice, cycle=50.0 * ratio)
    result = {"name": "split", "case": "paper", "about": "Cpt 10 % of Ctot, Cpb 15 % of C", "model": model,
              "spice": spice, "top_deviation": 1e-6}
    lines = []
    passed = spice_energy.report(result, KIT_UNIT, lines.append)
    assert passed is (verdict == "PASS")
    assert lines[-1] == f"spice.split.paper.result = {verdict}  (Cpt 10 % of Ctot, Cpb 15 % of C)"
    for line in lines:
        assert LINE.match(line), line


def test_top_plates_off_the_engine_fail_the_case():
    figures = {key: 50.0 for key, _how in spice_energy.COMPARED}
    result = {"name": "split", "case": "ideal", "about": "no parasitics", "model": figures, "spice": figures,
              "top_deviation": 0.6e-3}
    lines = []
    assert spice_energy.report(result, KIT_UNIT, lines.append) is False
    assert lines[-1].startswith("spice.split.ideal.result = FAIL")


# command

def test_command_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    lines, errors = [], []
    status = spice_energy.main(["split"], [("ideal", 0.0, 0.0, "no parasitics")], work=tmp_path, out=lines.append, err=errors.append)
    assert status == 1 and lines == []
    assert "ngspice is not on PATH" in errors[0]


def test_command_with_a_failed_run_exits_non_zero(tmp_path, monkeypatch):
    def case_run(name, case, top, bottom, about, *rest):
        if name == "monotonic":
            raise spice_energy.SpiceEnergyError("ngspice exited 1")
        figures = {key: 1.0 for key, _how in spice_energy.COMPARED}
        return {"name": name, "case": case, "about": about, "model": figures, "spice": figures, "top_deviation": 0.0}

    monkeypatch.setattr(spice_energy, "unit_capacitance", lambda *arguments: KIT_UNIT)
    monkeypatch.setattr(spice_energy, "case_run", case_run)
    lines, errors = [], []
    status = spice_energy.main(["split", "monotonic"], [("ideal", 0.0, 0.0, "no parasitics")], work=tmp_path,
                               out=lines.append, err=errors.append)
    assert status == 1
    assert "spice.split.result = PASS  (cases ideal, model within 10 % of ngspice)" in lines
    assert "spice.monotonic.ideal.result = FAIL  (no parasitics, the ngspice run failed)" in lines
    assert "spice.monotonic.result = FAIL  (cases ideal, model within 10 % of ngspice)" in lines
    assert errors == ["belcap energy --spice: monotonic, ideal: ngspice exited 1"]


def test_spice_option_refuses_a_given_unit(capsys):
    assert energy_command.main(["--spice", "--unit-ff", "9.25"]) == 2
    assert "--spice takes the unit from the kit model" in capsys.readouterr().err


def test_spice_option_runs_the_ngspice_count(monkeypatch):
    calls = []
    monkeypatch.setattr(spice_energy, "main", lambda *arguments: calls.append(arguments) or 0)
    assert energy_command.main(["--spice", "--scheme", "split", "--cpt", "0.08"]) == 0
    names, rows, unit_ff = calls[0]
    assert names == ["split"] and unit_ff is None
    assert [row[0] for row in rows] == ["ideal", "paper", "given"]
    assert rows[2][1:3] == (0.08, 0.0)


# ngspice end to end

def test_unit_capacitance_is_the_kit_model(tmp_path):
    capacitance = spice_energy.unit_capacitance(tmp_path, spice_energy.pdk_root())
    # 2 fF/um^2 over 2.15 um by 2.15 um
    assert capacitance == pytest.approx(2e-15 * 2.15 * 2.15, rel=1e-6)


@pytest.mark.parametrize("name, bits, stride", [("split", 4, 1), ("monotonic", 4, 3), ("conventional", 3, 1)])
def test_small_arrays_in_ngspice_agree_with_the_model(tmp_path, name, bits, stride):
    result = spice_energy.case_run(name, "paper", 0.10, 0.15, "Cpt 10 % of Ctot, Cpb 15 % of C", tmp_path,
                                   spice_energy.pdk_root(), KIT_UNIT, bits=bits, stride=stride)
    assert result["codes"].tolist() == list(range(0, 2**bits, stride))
    for key, _how in spice_energy.COMPARED:
        assert result["spice"][key] == pytest.approx(result["model"][key], rel=1e-3, abs=1e-3)
    assert result["top_deviation"] < 1e-4
    for generated in ("deck.sp", "array.sp", "stimulus.sp"):
        assert "generated by belcap energy --spice" in (tmp_path / generated).read_text().splitlines()[0]
