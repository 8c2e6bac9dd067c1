import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from belcap import energy, energy_command, engine
from belcap import scheme as schemes

CASES = Path(__file__).parent / "cases"
LINE = re.compile(r"^[a-z][\w.]* = \S+( [^(]+?)?  \(.+\)$")


@pytest.fixture(scope="module")
def ideal():
    return {name: energy.study(name) for name in ("conventional", "monotonic", "split")}


@pytest.fixture(scope="module")
def paper():
    return {name: energy.study(name, energy.PAPER_TOP, energy.PAPER_BOTTOM) for name in ("monotonic", "split")}


@pytest.mark.xfail(
    strict=True,
    reason="1365.3 is 2**12 / 3, the closed form of the conventional energy without its -2 term; "
    "the ten moves of a 10-bit conversion give 1363.33 (see the closed-form test)",
)
def test_conventional_conversion_against_literature(ideal):
    assert ideal["conventional"]["conversion_vref"] == pytest.approx(1365.3, abs=0.05)


def test_conventional_conversion_against_the_closed_form(ideal):
    # sum over i = 1 .. 10 of 2**(11 - 2 i) (2**i - 1), the conventional DAC with 1024 C a side
    closed_form = sum(2 ** (11 - 2 * i) * (2**i - 1) for i in range(1, 11))
    assert closed_form == pytest.approx(1363.33, abs=0.005)
    assert ideal["conventional"]["conversion_vref"] == pytest.approx(closed_form, rel=1e-9)


def test_monotonic_conversion(ideal):
    assert ideal["monotonic"]["conversion_vref"] == pytest.approx(255.5, abs=0.05)
    assert ideal["monotonic"]["reset"] == 0


def test_split_conversion(ideal):
    assert ideal["split"]["conversion_vref"] == pytest.approx(10.54, abs=0.005)


def test_split_whole_cycle(ideal):
    split = ideal["split"]
    assert split["conversion_vref"] == pytest.approx(10.54, abs=0.005)
    assert split["conversion_vcm"] == pytest.approx(7.94, abs=0.005)
    assert split["reset"] == pytest.approx(63.75, abs=0.005)
    assert split["cycle"] == pytest.approx(82.2, abs=0.05)
    assert split["cycle"] == pytest.approx(split["conversion"] + split["reset"], rel=1e-12)


def test_split_net_figures(ideal):
    # returned Vcm charge credited, the design's first energy figure
    split = ideal["split"]
    assert split["net_conversion"] == pytest.approx(13.21, abs=0.005)
    assert split["net_cycle"] < split["cycle"]


@pytest.mark.xfail(
    strict=True,
    reason="the engine gives 13.41 (Cpt adds 0.49, Cpb adds 2.38 through the Cl units raised from Vcm "
    "to Vref); the paper's parasitic equations (11) to (13) are missing from its text, so the cause "
    "of its 4.57 increase is not found",
)
def test_split_conversion_with_parasitics_against_paper(paper):
    assert paper["split"]["conversion_vref"] == pytest.approx(15.11, rel=0.05)


@pytest.mark.parametrize(
    "top, bottom, picojoule",
    [(0.0, 0.0, 0.76), (0.0, 0.05, 0.85), (0.08, 0.05, 0.92), (0.10, 0.15, 1.11)],
)
def test_split_cycle_in_picojoules_at_9_25_ff(top, bottom, picojoule):
    cycle = energy.study("split", top, bottom)["cycle"]
    assert cycle * 9.25e-3 == pytest.approx(picojoule, abs=0.01)


def test_top_parasitic_lowers_monotonic_conversion(paper):
    # every monotonic move is downwards, so Cpt only shrinks the top steps
    assert paper["monotonic"]["conversion_vref"] == pytest.approx(255.5 / 1.1, rel=1e-9)


def test_two_bit_monotonic_figures():
    # worked by hand in the engine tests: step 1 draws 0.5 C Vref² whatever the code, the reset nets zero
    scheme = schemes.monotonic(2)
    result = energy.figures(engine.every_code(scheme, engine.Array.build(scheme)))
    assert result["conversion_vref"] == pytest.approx(0.5)
    assert result["reset"] == pytest.approx(0.0)
    assert result["cycle"] == pytest.approx(0.5)


def test_clipping_counts_a_returning_period_as_zero():
    scheme = schemes.split(3)
    conversions = engine.run(scheme, engine.Array.build(scheme), vdiff=[0.3])
    result = energy.figures(conversions)
    # worked by hand in the engine tests: the reset draws 0.25 from Vref and returns 0.25 to Vcm
    assert result["reset_vref"] == pytest.approx(0.25)
    assert result["reset_vcm"] == pytest.approx(0.0)
    assert result["cycle"] == pytest.approx(0.25)
    assert result["net_cycle"] == pytest.approx(0.25 - 0.5 * 0.25)


def test_clipping_is_per_period_not_per_cycle():
    scheme = schemes.split(3)
    conversions = engine.run(scheme, engine.Array.build(scheme), vdiff=[0.3])
    conversions.charge[:] = 0
    conversions.charge[0, 4, 0] = 1.0
    conversions.charge[0, 5, 0] = -1.0
    result = energy.figures(conversions)
    assert result["cycle"] == pytest.approx(1.0)
    assert result["net_cycle"] == pytest.approx(0.0)


def run(argv, capsys):
    status = energy_command.main(argv)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_command_without_unit_prints_c_vref_only(capsys):
    status, out, err = run(["--scheme", "split"], capsys)
    assert status == 0 and err == ""
    assert out.splitlines()[0].startswith("unit = none")
    assert "pJ" not in out
    assert "energy.split.ideal.cycle = 82.229 C Vref^2" in out
    assert "literature.split.ideal.conversion_vref = 10.54 C Vref^2" in out
    for line in out.splitlines():
        assert LINE.match(line), line


def test_command_with_unit_prints_picojoules(capsys):
    status, out, _err = run(["--unit-ff", "9.25", "--scheme", "split", "--cpt", "0.08", "--cpb", "0.05"], capsys)
    assert status == 0
    assert "energy.split.ideal.cycle_pj = 0.7606 pJ" in out
    assert "energy.split.given.cycle_pj = 0.9241 pJ" in out
    for line in out.splitlines():
        assert LINE.match(line), line


def test_command_reads_the_unit_from_size_json(capsys):
    status, out, _err = run(["--unit-json", str(CASES / "energy_unit" / "size.json"), "--scheme", "split"], capsys)
    assert status == 0
    assert out.splitlines()[0].startswith("unit = 9.25 fF")
    assert "energy.split.ideal.cycle_pj = 0.7606 pJ" in out


def test_command_all_schemes_and_benchmark(capsys):
    status, out, _err = run(["--benchmark"], capsys)
    assert status == 0
    for name in ("conventional", "monotonic", "split"):
        assert f"energy.{name}.paper.cycle = " in out
    assert re.search(r"^benchmark\.engine = [\d.]+ ms", out, re.MULTILINE)


@pytest.mark.parametrize(
    "case, message",
    [
        ("energy_garbled", "not JSON"),
        ("energy_no_key", "no key 'unit_ff'"),
        ("energy_bad_value", "not a positive capacitance"),
        ("energy_zero_unit", "not a positive capacitance"),
        ("energy_missing", "does not exist"),
    ],
)
def test_bad_unit_json_fails(case, message, capsys):
    status, out, err = run(["--unit-json", str(CASES / case / "size.json")], capsys)
    assert status == 1 and out == ""
    assert message in err


def test_unit_json_that_is_a_folder_fails(tmp_path, capsys):
    status, out, err = run(["--unit-json", str(tmp_path)], capsys)
    assert status == 2 and out == ""
    assert f"argument --unit-json: '{tmp_path}' is a folder, not a file" in err


@pytest.mark.parametrize("value, passes", [(0.0099, False), (0.01, True), (1000.0, True), (1001.0, False)])
def test_unit_json_limits(tmp_path, value, passes, capsys):
    size_json = tmp_path / "size.json"
    size_json.write_text(f'{{"unit_ff": {value!r}}}')
    status, out, err = run(["--unit-json", str(size_json), "--scheme", "monotonic"], capsys)
    if passes:
        assert status == 0 and out.splitlines()[0].startswith(f"unit = {value:g} fF")
    else:
        assert status == 1 and out == ""
        assert f"unit_ff {value!r} fF lies outside 0.01 fF to 1000 fF" in err


@pytest.mark.parametrize(
    "argv, message",
    [
        (["--unit-ff", "abc"], "not a number"),
        (["--unit-ff", "0"], "not a positive capacitance"),
        (["--unit-ff", "-9.25"], "not a positive capacitance"),
        (["--unit-ff", "nan"], "not a positive capacitance"),
        (["--unit-ff", "1e-300"], "argument --unit-ff: '1e-300' fF lies outside 0.01 fF to 1000 fF"),
        (["--unit-ff", "0.0099"], "argument --unit-ff: '0.0099' fF lies outside"),
        (["--unit-ff", "1001"], "argument --unit-ff: '1001' fF lies outside"),
        (["--cpt=-1e-9"], "zero or more"),
        (["--cpt", "5"], "argument --cpt: '5' is not a fraction below 1"),
        (["--cpt", "1"], "argument --cpt: '1' is not a fraction below 1"),
        (["--cpb", "1"], "argument --cpb: '1' is not a fraction below 1"),
        (["--cpb", "fifteen"], "not a number"),
        (["--cpb", "inf"], "zero or more"),
        (["--unit-ff", "9.25", "--unit-json", "size.json"], "not allowed with"),
        (["--unit"], "ambiguous"),
        (["--spread"], "unrecognized"),
    ],
)
def test_bad_arguments_fail(argv, message, capsys):
    status, out, err = run(argv, capsys)
    assert status == 2 and out == ""
    assert message in err


def test_limits_just_inside(capsys):
    status, out, _err = run(["--unit-ff", "0.01", "--cpt", "0", "--cpb", "0", "--scheme", "monotonic"], capsys)
    assert status == 0
    assert "energy.monotonic.given.cycle = 255.500 C Vref^2" in out
    assert "energy.monotonic.given.cycle_pj = 0.0026 pJ" in out


def test_upper_limits_just_inside(capsys):
    status, out, _err = run(["--unit-ff", "1000", "--cpt", "0.999", "--cpb", "0.999", "--scheme", "monotonic"], capsys)
    assert status == 0
    assert "energy.monotonic.given.cycle_pj = " in out
    assert "Cpt 99.9 % of Ctot, Cpb 99.9 % of C" in out


def test_energy_model_does_not_import_the_ngspice_count():
    probe = "import sys, belcap.energy; print('belcap.spice_energy' in sys.modules)"
    result = subprocess.run([sys.executable, "-c", probe], cwd=Path(__file__).parent.parent, capture_output=True, text=True, check=True)
    assert result.stdout.strip() == "False"


def test_unknown_scheme_fails(capsys):
    status, out, err = run(["--scheme", "segmented"], capsys)
    assert status == 1 and out == ""
    assert "unknown scheme 'segmented'" in err


def test_figures_are_means_over_codes():
    scheme = schemes.get("monotonic")
    conversions = engine.every_code(scheme, engine.Array.build(scheme))
    per_code = conversions.charge[:, 4:14, 0].sum(axis=1)
    assert energy.figures(conversions)["conversion_vref"] == pytest.approx(per_code.mean())
    assert np.ptp(per_code) > 0
