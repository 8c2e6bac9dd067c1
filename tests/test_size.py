import itertools
import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from belcap import mismatch, size

CASES = Path(__file__).parent / "cases"
RECORDED_LOGS = {
    "combined": CASES / "size_mim_tt_mm" / "ngspice_log.txt",
    "ngspice": CASES / "size_mim_tt_mm_ngspice_library" / "ngspice_log.txt",
}
MAGIC_CASE = CASES / "size_smallest_mim"
DEFAULT_SIZES = [(2.0, 2.0), (4.0, 4.0), (8.0, 8.0)]
CAT = shutil.which("cat")
GREP = shutil.which("grep")


def recorded_log(library="combined"):
    return RECORDED_LOGS[library].read_text()


def parse_recorded(log):
    return size.parse_mismatch_log(log, DEFAULT_SIZES, instances=40, draws=5)


def model_samples(ksigma_pct_um, count, seed):
    # the kit's own mismatch term, sigma(dC/C) = Ksigma / sqrt((w + dw)(l + dw)), with Kc = 2 fF/um2 and dw = 0.15 um
    rng = np.random.default_rng(seed)
    samples, nominal = {}, {}
    for index, (width, length) in enumerate(DEFAULT_SIZES):
        area = (width + 0.15) * (length + 0.15)
        nominal[index] = 2.0 * area
        sigma = ksigma_pct_um / 100 / math.sqrt(area)
        samples[index] = nominal[index] * (1 + sigma * rng.standard_normal(count))
    return samples, nominal


# kT/C bound

def test_ktc_bound_by_hand():
    # 2 kT / (256 C) = LSB^2 / 12 with kT at 358.15 K and LSB = 2 V / 1024 gives C = 0.12152 fF
    assert size.ktc_bound(resolution=10, vref=1.0, temperature_c=85.0) == pytest.approx(0.12152, rel=1e-4)


def test_ktc_bound_follows_temperature_and_reference():
    hot = size.ktc_bound(temperature_c=85.0)
    assert size.ktc_bound(temperature_c=27.0) == pytest.approx(hot * 300.15 / 358.15)
    assert size.ktc_bound(vref=0.5) == pytest.approx(4 * hot)


# linearity bound

def test_linearity_bound_by_hand():
    # 36 (2^8) (0.0047 um)^2 (2 fF/um2) = 9216 x 4.418e-5 fF
    assert size.linearity_bound(0.47, 2.0, resolution=10) == pytest.approx(0.40716, rel=1e-4)


def test_linearity_bound_grows_with_resolution():
    assert size.linearity_bound(0.47, 2.0, resolution=11) == pytest.approx(
        size.linearity_bound(0.47, 2.0, resolution=10) * 2)


def test_midscale_dnl_by_hand():
    # 3 sqrt(256) x 2.8 % um / sqrt(9.245 fF / 2 fF/um2) = 48 x 0.028 x 0.46512 LSB
    assert size.midscale_dnl(2.8, 2.0, 9.245, resolution=10) == pytest.approx(0.62512, rel=1e-4)


@pytest.mark.parametrize("ksigma", [0.47, 2.8])
def test_midscale_dnl_is_half_an_lsb_at_the_bound(ksigma):
    bound = size.linearity_bound(ksigma, 2.0)
    assert size.midscale_dnl(ksigma, 2.0, bound) == pytest.approx(0.5, rel=1e-12)
    assert size.midscale_dnl(ksigma, 2.0, bound * 1.01) < 0.5 < size.midscale_dnl(ksigma, 2.0, bound * 0.99)


def test_linearity_bound_against_behavioural_monte_carlo():
    # a unit at the bound must give 3 sigma of 0.5 LSB at the worst DNL code of belcap mismatch,
    # which is mid-scale, so a bound on the 127 units of the 1/8 transitions reads 0.71 LSB here
    bound = size.linearity_bound(2.8, 2.0)
    unit_sigma = 0.028 * math.sqrt(2.0 / bound)
    spread, code = mismatch.summary(mismatch.monte_carlo("split", 500, unit_sigma, seed=1))["dnl_sigma"]
    assert code in (511, 512)
    assert 3 * spread == pytest.approx(0.5, rel=0.05)
    assert (spread / unit_sigma) ** 2 == pytest.approx(size.midscale_units(), rel=0.1)


# Ksigma

def test_area_density_fit_of_the_model():
    nominal = {(w, l): 2.0 * (w + 0.15) * (l + 0.15) for w, l in [(2, 2), (4, 4), (8, 8), (3, 6)]}
    kc, dw = size.fit_density(nominal)
    assert kc == pytest.approx(2.0, rel=1e-9)
    assert dw == pytest.approx(0.15, rel=1e-6)


def test_ksigma_fit_of_model_samples():
    samples, nominal = model_samples(0.47, 2000, seed=7)
    figures = size.mismatch_figures(samples, nominal, DEFAULT_SIZES)
    assert figures["ksigma_pct_um"] == pytest.approx(0.47, rel=0.05)
    assert figures["area_exponent"] == pytest.approx(-0.5, abs=0.05)


def test_ksigma_fit_tells_a_factor_of_two():
    samples, nominal = model_samples(0.94, 2000, seed=8)
    figures = size.mismatch_figures(samples, nominal, DEFAULT_SIZES)
    assert figures["ksigma_pct_um"] == pytest.approx(0.94, rel=0.05)


def test_ksigma_of_recorded_ngspice_run():
    samples, nominal, smallest = parse_recorded(recorded_log())
    assert [len(values) for values in samples.values()] == [200, 200, 200]
    assert [nominal[index] for index in range(3)] == pytest.approx([9.245, 34.445, 132.845], rel=1e-6)
    assert smallest == pytest.approx(9.245, rel=1e-6)
    figures = size.mismatch_figures(samples, nominal, DEFAULT_SIZES)
    assert figures["kc_ff_um2"] == pytest.approx(2.0, rel=1e-6)
    assert figures["dw_um"] == pytest.approx(0.15, rel=1e-4)

    # 600 samples hold Ksigma to about 3 % of the model's 0.47 % um
    assert figures["ksigma_pct_um"] == pytest.approx(0.47, rel=0.10)


def test_ksigma_of_recorded_ngspice_library_run():
    samples, nominal, smallest = parse_recorded(recorded_log("ngspice"))
    assert [len(values) for values in samples.values()] == [200, 200, 200]

    # 2 (w - 0.025)(l - 0.025) + 0.38 (w + l - 0.05) fF in this library's model
    assert [nominal[index] for index in range(3)] == pytest.approx([9.30225, 34.62225, 133.26225], rel=1e-6)
    assert smallest == pytest.approx(9.30225, rel=1e-6)
    figures = size.mismatch_figures(samples, nominal, DEFAULT_SIZES)
    assert figures["kc_ff_um2"] == pytest.approx(2.0, rel=0.01)

    # the model's 2.8 % um over sqrt((w - 0.025)(l - 0.025)), taken to the fitted effective areas, is
    # 2.95 % um on average, and this run sits 2.7 standard errors below it
    model = np.mean([2.8 * math.sqrt(area) / (width - 0.025) for area, (width, _) in zip(figures["areas_um2"], DEFAULT_SIZES)])
    assert model == pytest.approx(2.95, abs=0.01)
    assert figures["ksigma_pct_um"] == pytest.approx(model, rel=0.10)


def test_29_samples_are_too_few():
    samples, nominal = model_samples(0.47, 29, seed=10)
    with pytest.raises(size.SizeError, match="has 29 samples, too few for a sigma"):
        size.mismatch_figures(samples, nominal, DEFAULT_SIZES)


def test_30_samples_are_enough():
    samples, nominal = model_samples(0.47, 30, seed=10)
    assert size.mismatch_figures(samples, nominal, DEFAULT_SIZES)["counts"] == [30, 30, 30]


def offset_samples(factor, sign):
    # samples of the 2x2 size moved so that their mean sits factor times the limit of 5 standard errors from nominal
    samples, nominal = model_samples(0.47, 200, seed=11)
    relative = samples[0] / nominal[0] - 1
    relative -= relative.mean()
    limit = 5 * np.std(relative, ddof=1) / math.sqrt(len(relative))
    samples[0] = nominal[0] * (1 + relative + sign * factor * limit)
    return samples, nominal


@pytest.mark.parametrize("sign", [1, -1])
def test_sample_mean_past_the_limit_fails(sign):
    samples, nominal = offset_samples(1.01, sign)
    with pytest.raises(size.SizeError, match="sample mean sits"):
        size.mismatch_figures(samples, nominal, DEFAULT_SIZES)


@pytest.mark.parametrize("sign", [1, -1])
def test_sample_mean_inside_the_limit_passes(sign):
    samples, nominal = offset_samples(0.99, sign)
    assert size.mismatch_figures(samples, nominal, DEFAULT_SIZES)["counts"] == [200, 200, 200]


# smallest MIM

def test_smallest_mim_of_recorded_magic_run():
    output = (MAGIC_CASE / "magic_log.txt").read_text()
    netlist = (MAGIC_CASE / "mim.spice").read_text()
    assert size.parse_magic(output, netlist) == (2.0, 2.0)


def test_magic_run_that_drew_the_request_fails():
    output = (MAGIC_CASE / "magic_log.txt").read_text()
    netlist = (MAGIC_CASE / "mim.spice").read_text().replace("l=2 w=2", "l=0.5 w=0.5")
    with pytest.raises(size.SizeError):
        size.parse_magic(output, netlist)


@pytest.mark.parametrize("netlist", ["", "* no devices\n.end\n", "X0 a b sky130_fd_pr__cap_mim_m3_1 l=2\n"])
def test_garbled_magic_netlist_fails(netlist):
    output = (MAGIC_CASE / "magic_log.txt").read_text()
    with pytest.raises(size.SizeError):
        size.parse_magic(output, netlist)


# choice of the unit

@pytest.mark.parametrize("order", list(itertools.permutations(["linearity", "ktc", "smallest_mim"])))
def test_largest_bound_sets_the_unit(order):
    bounds = dict(zip(order, [1.5, 4.0, 9.25]))
    unit, set_by = size.choose_unit(bounds)
    assert unit == 9.25
    assert set_by == order[2]


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf])
def test_bad_bound_fails(value):
    with pytest.raises(size.SizeError):
        size.choose_unit({"linearity": value, "ktc": 0.12, "smallest_mim": 9.245})


def test_linearity_moving_past_the_smallest_mim():
    # Ksigma at which the linearity bound meets the 9.245 fF MIM, then just either side of it
    crossing = 100 * math.sqrt(9.245 / (36 * 256 * 2.0))
    assert crossing == pytest.approx(2.2396, rel=1e-4)
    for factor, expected in [(0.999, "smallest_mim"), (1.001, "linearity")]:
        bounds = {"linearity": size.linearity_bound(crossing * factor, 2.0), "ktc": size.ktc_bound(), "smallest_mim": 9.245}
        assert size.choose_unit(bounds)[1] == expected


def test_ktc_moving_past_the_smallest_mim():
    crossing = math.sqrt(size.ktc_bound(vref=1.0) / 9.245)
    for factor, expected in [(1.001, "smallest_mim"), (0.999, "ktc")]:
        bounds = {"linearity": size.linearity_bound(0.47, 2.0), "ktc": size.ktc_bound(vref=crossing * factor), "smallest_mim": 9.245}
        assert size.choose_unit(bounds)[1] == expected


def test_ktc_moving_past_linearity():
    # with a MIM below both bounds, the kT/C bound overtakes linearity as the reference falls
    linearity = size.linearity_bound(0.47, 2.0)
    crossing = math.sqrt(size.ktc_bound(vref=1.0) / linearity)
    for factor, expected in [(1.001, "linearity"), (0.999, "ktc")]:
        bounds = {"linearity": linearity, "ktc": size.ktc_bound(vref=crossing * factor), "smallest_mim": 0.05}
        assert size.choose_unit(bounds)[1] == expected


# broken ngspice output

def test_missing_ngspice_output_fails():
    with pytest.raises(size.SizeError):
        parse_recorded("")


@pytest.mark.parametrize("library", RECORDED_LOGS)
@pytest.mark.parametrize("bad", ["abc", "nan", "9.2e-15e3", "-9.2e-15"])
def test_garbled_ngspice_output_fails(bad, library):
    log = re.sub(r"^c_1_7 = \S+$", f"c_1_7 = {bad}", recorded_log(library), count=1, flags=re.MULTILINE)
    assert f"c_1_7 = {bad}\n" in log
    with pytest.raises(size.SizeError):
        parse_recorded(log)


CUTS = {
    "early": lambda log: len(log) // 3,
    "late": lambda log: len(log) * 9 // 10,
    "inside the last value": lambda log: log.index("c_min = ") + 10,
    "before the end line": lambda log: log.index("end of run"),
}


@pytest.mark.parametrize("library", RECORDED_LOGS)
@pytest.mark.parametrize("cut", CUTS)
def test_truncated_ngspice_output_fails(cut, library):
    log = recorded_log(library)
    with pytest.raises(size.SizeError):
        parse_recorded(log[: CUTS[cut](log)])


@pytest.mark.parametrize("library", RECORDED_LOGS)
def test_outlying_sample_fails(library):
    # a garbled exponent in one sample still parses, so the spread of the others has to catch it
    log = recorded_log(library)
    start = log.index("draw 3 seed 1003")
    tail, changed = re.subn(r"^c_0_3 = (\d\.\d+)e-15$", r"c_0_3 = \1e-14", log[start:], count=1, flags=re.MULTILINE)
    assert changed == 1
    log = log[:start] + tail
    samples, nominal, _ = parse_recorded(log)
    with pytest.raises(size.SizeError, match="outlier"):
        size.mismatch_figures(samples, nominal, DEFAULT_SIZES)


@pytest.mark.parametrize("library", RECORDED_LOGS)
def test_unreproduced_seed_fails(library):
    lines = recorded_log(library).splitlines()
    repeat = lines.index("repeat 1 seed 1001")
    lines[repeat + 1] = lines[repeat + 1].replace("e-15", "1e-15")
    with pytest.raises(size.SizeError, match="same seed"):
        parse_recorded("\n".join(lines))


@pytest.mark.parametrize("library", RECORDED_LOGS)
def test_draw_that_repeats_the_first_fails(library):
    log = recorded_log(library)
    first = log.index("draw 1 seed 1001")
    second = log.index("draw 2 seed 1002")
    third = log.index("draw 3 seed 1003")
    copied = log[first:second].replace("draw 1 seed 1001", "draw 2 seed 1002")
    with pytest.raises(size.SizeError, match="did not redraw"):
        parse_recorded(log[:second] + copied + log[third:])


def test_deck_sets_a_seed_before_every_draw():
    deck = size.mismatch_deck(Path("/kit/sky130.lib.spice"), DEFAULT_SIZES, 40, (2.0, 2.0), seed=1000, draws=5)
    assert deck.splitlines()[0].startswith("* ")
    assert ".lib /kit/sky130.lib.spice tt_mm" in deck
    seeds = [line for line in deck.splitlines() if line.startswith("setseed")]
    assert seeds == [f"setseed {1000 + draw}" for draw in range(1, 6)] + ["setseed 1001"]
    assert deck.count("mc_source") == 7
    assert deck == size.mismatch_deck(Path("/kit/sky130.lib.spice"), DEFAULT_SIZES, 40, (2.0, 2.0), seed=1000, draws=5)


# command

def fake_kit(root):
    (root / "sky130A" / "libs.tech" / "magic").mkdir(parents=True)
    (root / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc").write_text("")
    for library in size.LIBRARIES.values():
        (root / "sky130A" / library).parent.mkdir(parents=True)
        (root / "sky130A" / library).write_text("")


def fake_tool(folder, name, script):
    # every fake tool notes its start, so that a test can tell that a check stopped the command before any tool ran
    folder.mkdir(exist_ok=True)
    path = folder / name
    path.write_text(f"#!/bin/sh\necho {name} >> {folder.parent / 'started'}\n" + script)
    path.chmod(0o755)


def fake_ngspice(folder, broken=None, script=""):
    # the deck of each library gets that library's recorded run, and the broken library gets script instead
    bodies = {library: script if library == broken else f"{CAT} {log}\n" for library, log in RECORDED_LOGS.items()}
    fake_tool(folder, "ngspice", f"if {GREP} -q libs.tech/ngspice/ \"$2\"; then\n{bodies['ngspice']}else\n{bodies['combined']}fi\n")


def started(tmp_path):
    marker = tmp_path / "started"
    return marker.read_text().split() if marker.exists() else []


@pytest.fixture
def fake_tools(tmp_path, monkeypatch):
    fake_kit(tmp_path / "pdk")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    bin_folder = tmp_path / "bin"
    fake_tool(bin_folder, "magic", f"{CAT} {MAGIC_CASE / 'magic_log.txt'}\n{shutil.which('cp')} {MAGIC_CASE / 'mim.spice'} mim.spice\n")
    monkeypatch.setenv("PATH", str(bin_folder))
    return bin_folder


def test_command_on_recorded_runs(tmp_path, fake_tools, capsys):
    fake_ngspice(fake_tools)
    result = tmp_path / "size.json"
    assert size.main(["--work", str(tmp_path / "work"), "--json", str(result)]) == 0
    assert started(tmp_path) == ["magic", "ngspice", "ngspice"]
    for library in size.LIBRARIES:
        deck = (tmp_path / "work" / library / "mim_mismatch.sp").read_text()
        assert f".lib {tmp_path / 'pdk' / 'sky130A' / size.LIBRARIES[library]} tt_mm" in deck

    figures = json.loads(result.read_text())
    assert figures["library"] == "combined"
    assert figures["set_by"] == "smallest_mim"
    assert figures["unit_ff"] == pytest.approx(9.245, rel=1e-6)
    assert figures["ksigma_pct_um"] == pytest.approx(0.4492, abs=1e-4)
    assert figures["linearity_bound_ff"] == pytest.approx(0.3718, abs=1e-4)
    assert figures["midscale_dnl_lsb"] == pytest.approx(0.1003, abs=1e-4)
    for key in ["ksigma_pct_um", "linearity_bound_ff", "ktc_bound_ff", "smallest_mim_ff", "unit_ff"]:
        assert math.isfinite(figures[key]) and figures[key] > 0

    # the ngspice library's figures, where linearity would set the unit and the chosen unit misses 0.5 LSB
    other = figures["other_library"]
    assert other["library"] == "ngspice"
    assert other["smallest_mim_ff"] == pytest.approx(9.30225, rel=1e-6)
    assert other["ksigma_pct_um"] == pytest.approx(2.7345, abs=1e-4)
    assert other["linearity_bound_ff"] == pytest.approx(13.802, abs=1e-3)
    assert other["ktc_bound_ff"] == figures["ktc_bound_ff"]
    assert (other["set_by"], other["bound_ff"]) == ("linearity", other["linearity_bound_ff"])
    assert other["midscale_dnl_lsb"] == pytest.approx(0.6109, abs=1e-4)
    assert other["midscale_dnl_lsb"] == pytest.approx(0.5 * math.sqrt(other["linearity_bound_ff"] / figures["unit_ff"]))

    printed = capsys.readouterr().out
    assert "ksigma = " in printed and "17.44 fF" in printed and "5.21 fF" in printed
    assert "library = combined  (" in printed and "which the sign-off simulates" in printed
    assert "ngspice_library.ksigma = 2.7345 % um" in printed
    assert "ngspice_library.linearity_bound = 13.8022 fF" in printed
    assert "ngspice_library.set_by = linearity" in printed
    assert "ngspice_library.midscale_dnl = 0.6109 LSB" in printed


@pytest.mark.parametrize("broken", RECORDED_LOGS)
@pytest.mark.parametrize("script", ["exit 1\n", "echo 'Error: no such device'\nexit 1\n", "exit 0\n", "head"])
def test_command_fails_on_a_broken_ngspice_run(tmp_path, fake_tools, script, broken, capsys):
    if script == "head":
        script = f"{shutil.which('head')} -c 9000 {RECORDED_LOGS[broken]}\n"
    fake_ngspice(fake_tools, broken, script)
    result = tmp_path / "size.json"
    assert size.main(["--work", str(tmp_path / "work"), "--json", str(result)]) != 0
    assert not result.exists()
    assert "belcap size:" in capsys.readouterr().err


@pytest.mark.parametrize("library", RECORDED_LOGS)
def test_command_fails_without_a_library(tmp_path, fake_tools, library, capsys):
    fake_ngspice(fake_tools)
    (tmp_path / "pdk" / "sky130A" / size.LIBRARIES[library]).unlink()
    assert size.main(["--work", str(tmp_path / "work")]) != 0
    assert f"missing {tmp_path / 'pdk' / 'sky130A' / size.LIBRARIES[library]}" in capsys.readouterr().err


def test_command_fails_without_ngspice(tmp_path, fake_tools, capsys):
    assert size.main(["--work", str(tmp_path / "work")]) != 0
    assert "ngspice is not on PATH" in capsys.readouterr().err


def test_command_fails_without_magic(tmp_path, fake_tools, capsys):
    (fake_tools / "magic").unlink()
    assert size.main(["--work", str(tmp_path / "work")]) != 0
    assert "magic is not on PATH" in capsys.readouterr().err


def test_command_fails_when_magic_extracts_nothing(tmp_path, fake_tools, capsys):
    fake_tool(fake_tools, "magic", f"{CAT} {MAGIC_CASE / 'magic_log.txt'}\n")
    fake_ngspice(fake_tools)
    assert size.main(["--work", str(tmp_path / "work")]) != 0
    assert "no extracted netlist" in capsys.readouterr().err


def test_command_fails_without_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert size.main(["--work", str(tmp_path / "work")]) != 0


@pytest.mark.parametrize("options, message", [
    (["--samples", "29"], "at least 30 samples a size in two draws or more"),
    (["--draws", "1"], "at least 30 samples a size in two draws or more"),
    (["--sizes", "2"], "Ksigma needs two sizes or more"),
    (["--sizes", "2,2"], "Ksigma needs two sizes or more"),
    (["--sizes", "2,abc"], "size 'abc' is neither W nor WxL in um"),
    (["--sizes", "2,4x-4"], "size '4x-4' is not positive"),
])
def test_command_refuses_too_little_data(tmp_path, fake_tools, options, message, capsys):
    fake_ngspice(fake_tools)
    assert size.main(["--work", str(tmp_path / "work")] + options) == 1
    assert f"belcap size: {message}" in capsys.readouterr().err
    assert started(tmp_path) == []


@pytest.mark.parametrize("options", [["--samples", "30", "--draws", "2"], ["--sizes", "2,4"]])
def test_command_takes_just_enough_data(tmp_path, fake_tools, options):
    # the recorded runs hold 40 instances of 2x2, 4x4 and 8x8 um in five draws, more than either of these asks for
    fake_ngspice(fake_tools)
    assert size.main(["--work", str(tmp_path / "work")] + options) == 0
    assert started(tmp_path) == ["magic", "ngspice", "ngspice"]


# tool run, ngspice and Magic on PATH (CI has both), about 20 s of one core, most of it ngspice reading its own library

def test_tool_run_small(tmp_path):
    result = tmp_path / "size.json"
    options = ["--samples", "60", "--draws", "2", "--sizes", "2,8", "--work", str(tmp_path / "work"), "--json", str(result)]
    assert size.main(options) == 0
    figures = json.loads(result.read_text())
    assert figures["smallest_mim_um"] == [2.0, 2.0]
    assert figures["smallest_mim_ff"] == pytest.approx(9.245, rel=1e-4)
    assert figures["ksigma_pct_um"] == pytest.approx(0.47, rel=0.3)
    assert figures["set_by"] == "smallest_mim"
    other = figures["other_library"]
    assert other["smallest_mim_ff"] == pytest.approx(9.30225, rel=1e-4)
    assert other["ksigma_pct_um"] == pytest.approx(2.95, rel=0.3)
    assert other["set_by"] == "linearity"
