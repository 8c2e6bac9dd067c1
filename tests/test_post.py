import math
from pathlib import Path

import numpy as np
import pytest

from belcap import post


def write_run(folder, log, spectrum=None):
    (folder / "run.log").write_text(log)
    if spectrum is not None:
        lines = [f"{f:.10e} {s:.10e}" for f, s in spectrum]
        (folder / "noise_density.txt").write_text("\n".join(lines) + "\n")


def noise(folder):
    """The static noise of the comparator bench from a run folder, as belcap noise computes it."""
    window = post.read_value((folder / "run.log").read_text(), "t_int_s")
    return post.integrated_noise(*post.read_spectrum(folder / "noise_density.txt"), window)


def white_spectrum(density, points=400):
    frequency = np.logspace(3, 12, points)
    return list(zip(frequency, np.full(points, density)))


def test_white_noise_matches_the_integrator_bandwidth(tmp_path):
    # hand calculation: 5 nV/sqrt(Hz) over a 0.4 ns window, bandwidth 1/(2 T) = 1.25 GHz
    write_run(tmp_path, "t_int_s = 4e-10\n", white_spectrum(5e-9, points=4000))
    expected = 5e-9 * math.sqrt(1 / (2 * 4e-10))
    assert noise(tmp_path) == pytest.approx(expected, rel=0.02)


def test_longer_window_gives_less_noise(tmp_path):
    short, long = tmp_path / "short", tmp_path / "long"
    short.mkdir()
    long.mkdir()
    write_run(short, "t_int_s = 2e-10\n", white_spectrum(5e-9))
    write_run(long, "t_int_s = 8e-10\n", white_spectrum(5e-9))
    assert noise(short) == pytest.approx(2 * noise(long), rel=0.03)


def test_bench_noise_case(tmp_path):
    # spectrum written by the noise bench at tt and 0.5 V on the schematic
    case = Path(__file__).parent / "cases" / "noise_tt_0p5"
    write_run(tmp_path, (case / "run_log.txt").read_text())
    (tmp_path / "noise_density.txt").write_text((case / "noise_density.txt").read_text())
    assert noise(tmp_path) * 1e3 == pytest.approx(0.206, abs=0.002)


@pytest.mark.parametrize("log", ["", "t_int_s = \n", "t_int_s = abc\n", "t_int_s = 1e-10\nt_int_s = 2e-10\n", "t_int_s = nan\n"])
def test_garbled_window_fails(tmp_path, log):
    write_run(tmp_path, log, white_spectrum(5e-9))
    with pytest.raises(post.BenchError):
        noise(tmp_path)


def test_negative_window_fails(tmp_path):
    write_run(tmp_path, "t_int_s = -4e-10\n", white_spectrum(5e-9))
    with pytest.raises(post.BenchError):
        noise(tmp_path)


def test_missing_spectrum_fails(tmp_path):
    write_run(tmp_path, "t_int_s = 4e-10\n")
    with pytest.raises(post.BenchError):
        noise(tmp_path)


def test_truncated_spectrum_fails(tmp_path):
    write_run(tmp_path, "t_int_s = 4e-10\n", white_spectrum(5e-9)[:10])
    with pytest.raises(post.BenchError):
        noise(tmp_path)


def test_spectrum_of_20_points_passes_and_of_19_fails(tmp_path):
    write_run(tmp_path, "", white_spectrum(5e-9, points=20))
    assert len(post.read_spectrum(tmp_path / "noise_density.txt")[0]) == 20
    write_run(tmp_path, "", white_spectrum(5e-9, points=19))
    with pytest.raises(post.BenchError, match="19 points"):
        post.read_spectrum(tmp_path / "noise_density.txt")


def test_zero_density_passes_and_slightly_negative_fails(tmp_path):
    rows = white_spectrum(5e-9)
    rows[7] = (rows[7][0], 0.0)
    write_run(tmp_path, "", rows)
    assert post.read_spectrum(tmp_path / "noise_density.txt")[1][7] == 0.0
    rows[7] = (rows[7][0], -1e-20)
    write_run(tmp_path, "", rows)
    with pytest.raises(post.BenchError, match="negative"):
        post.read_spectrum(tmp_path / "noise_density.txt")


def test_spectrum_that_stops_early_fails(tmp_path):
    frequency = np.logspace(3, 9, 200)
    write_run(tmp_path, "t_int_s = 4e-10\n", list(zip(frequency, np.full(200, 5e-9))))
    with pytest.raises(post.BenchError):
        noise(tmp_path)


def test_garbled_spectrum_line_fails(tmp_path):
    write_run(tmp_path, "t_int_s = 4e-10\n", white_spectrum(5e-9))
    with open(tmp_path / "noise_density.txt", "a") as spectrum:
        spectrum.write("1e12 x\n")
    with pytest.raises(post.BenchError):
        noise(tmp_path)


def test_unordered_spectrum_fails(tmp_path):
    rows = white_spectrum(5e-9)
    rows[5], rows[6] = rows[6], rows[5]
    write_run(tmp_path, "t_int_s = 4e-10\n", rows)
    with pytest.raises(post.BenchError):
        noise(tmp_path)


@pytest.mark.parametrize(
    "log, worst",
    [
        ("decision_1 = 4.3e-09 3.1e-09\ndecision_-1 = 3.2e-09 4.2e-09\n", 4.3e-9),
        ("decision_1 = 3.1e-09 4.3e-09\ndecision_-1 = 4.2e-09 3.2e-09\n", 4.3e-9),
        ("decision_1 = 3.1e-09 3.2e-09\ndecision_-1 = 4.2e-09 4.4e-09\n", 4.4e-9),
        ("decision_1 = 4.4e-09 4.2e-09\ndecision_-1 = 3.2e-09 3.1e-09\n", 4.4e-9),
    ],
)
def test_worst_decision_in_either_order(log, worst):
    assert post.worst_decision(TRIP + log) == worst


TRIP = "trip_bound_v = 0.05\ntrip_v = 0.0003\n"


@pytest.mark.parametrize("trip", ["0.0449", "-0.0449"])
def test_trip_just_inside_the_search_range_passes(trip):
    log = f"trip_bound_v = 0.05\ntrip_v = {trip}\ndecision_1 = 4.3e-09 3.1e-09\ndecision_-1 = 3.2e-09 4.2e-09\n"
    assert post.worst_decision(log) == 4.3e-9


@pytest.mark.parametrize("trip", ["0.0451", "-0.0451", "0.0499997"])
def test_trip_at_the_edge_of_the_search_range_fails(trip):
    log = f"trip_bound_v = 0.05\ntrip_v = {trip}\ndecision_1 = 4.3e-09 3.1e-09\ndecision_-1 = 3.2e-09 4.2e-09\n"
    with pytest.raises(post.BenchError):
        post.worst_decision(log)


@pytest.mark.parametrize(
    "log",
    [
        "decision_1 = 4.3e-09 3.1e-09\n",
        "decision_1 = 4.3e-09\ndecision_-1 = 3.2e-09 4.2e-09\n",
        "decision_1 = 4.3e-09 failed\ndecision_-1 = 3.2e-09 4.2e-09\n",
        "decision_1 = -4.3e-09 3.1e-09\ndecision_-1 = 3.2e-09 4.2e-09\n",
        "decision_1 = 4.3e-09 3.1e-09\ndecision_1 = 4.3e-09 3.1e-09\ndecision_-1 = 3.2e-09 4.2e-09\n",
    ],
)
def test_garbled_decision_fails(log):
    with pytest.raises(post.BenchError):
        post.worst_decision(TRIP + log)


def test_decision_without_trip_point_fails():
    with pytest.raises(post.BenchError):
        post.worst_decision("decision_1 = 4.3e-09 3.1e-09\ndecision_-1 = 3.2e-09 4.2e-09\n")


def test_command_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["decision"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_command_prints_the_figure(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, TRIP + "decision_1 = 4.3e-09 3.1e-09\ndecision_-1 = 3.2e-09 4.2e-09\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["decision"]) == 0
    assert capsys.readouterr().out == "t_ns = 4.300\n"


PREAMP_LOG = "t_int_s = 1.8e-08\nt_latch_s = 5e-10\ngain = 2.5\nc_out_f = 3e-14\ntemperature_c = 27\n"


def write_preamp_run(folder, log=PREAMP_LOG, preamp=60e-9, latch=7e-9, points=400, lowest=3):
    (folder / "run.log").write_text(log)
    for name, density in (("preamp_density.txt", preamp), ("latch_density.txt", latch)):
        if density is not None:
            frequency = np.logspace(lowest, 12, points)
            lines = [f"{f:.10e} {density:.10e}" for f in frequency]
            (folder / name).write_text("\n".join(lines) + "\n")


def test_preamp_noise_of_white_densities_matches_the_hand_calculation(tmp_path):
    # 60 nV/sqrt(Hz) over 18 ns gives 0.3162 mV, 7 nV/sqrt(Hz) over 0.5 ns gives 0.2214 mV at the latch
    # gates, which is 0.0885 mV at the input for a gain of 2.5, and 2 kT/C on 30 fF at 300.15 K gives
    # 0.5256 mV at the outputs, 0.2102 mV at the input
    write_preamp_run(tmp_path, points=4000)
    figures = post.preamp_noise(tmp_path)
    assert figures["vn_preamp_mv"] == pytest.approx(0.3162, rel=0.02)
    assert figures["vn_latch_mv"] == pytest.approx(0.0885, rel=0.02)
    assert figures["vn_reset_mv"] == pytest.approx(0.2102, rel=1e-3)
    assert figures["vn_mv"] == pytest.approx(math.sqrt(0.3162**2 + 0.0885**2 + 0.2102**2), rel=0.02)
    assert figures["vn_preamp_white_mv"] == pytest.approx(0.3162, rel=1e-3)
    assert figures["preamp_density_nv"] == pytest.approx(60, rel=1e-6)
    assert figures["latch_density_nv"] == pytest.approx(7, rel=1e-6)
    assert figures["c_out_ff"] == pytest.approx(30, rel=1e-9)


def test_bench_preamp_noise_case(tmp_path):
    # spectra written by the preamp_noise bench at tt and 0.5 V on the schematic
    case = Path(__file__).parent / "cases" / "preamp_noise_tt_0p5"
    (tmp_path / "run.log").write_text((case / "run_log.txt").read_text())
    for name in ("preamp_density.txt", "latch_density.txt"):
        (tmp_path / name).write_text((case / name).read_text())
    figures = post.preamp_noise(tmp_path)
    assert figures["vn_mv"] == pytest.approx(0.3817, abs=0.0005)
    assert figures["vn_preamp_mv"] == pytest.approx(0.3187, abs=0.0005)
    assert figures["vn_reset_mv"] == pytest.approx(0.1934, abs=0.0005)
    assert figures["vn_latch_mv"] == pytest.approx(0.0821, abs=0.0005)
    assert figures["c_out_ff"] == pytest.approx(26.80, abs=0.01)


# each pair: a value just inside a check, and one just past it
BOUNDS = [
    ("gain = 2.5", "gain = 1.001", "gain = 1"),
    ("c_out_f = 3e-14", "c_out_f = 1.001e-15", "c_out_f = 1e-15"),
    ("c_out_f = 3e-14", "c_out_f = 9.99e-13", "c_out_f = 1e-12"),
    ("temperature_c = 27", "temperature_c = -73.1", "temperature_c = -73.2"),
    ("temperature_c = 27", "temperature_c = 176.8", "temperature_c = 176.9"),
    ("t_int_s = 1.8e-08", "t_int_s = 2.1e-11", "t_int_s = 1.9e-11"),
    ("t_latch_s = 5e-10", "t_latch_s = 2.1e-11", "t_latch_s = 1.9e-11"),
]


@pytest.mark.parametrize("line, inside, past", BOUNDS)
def test_preamp_value_just_inside_passes_and_just_past_fails(tmp_path, line, inside, past):
    write_preamp_run(tmp_path, PREAMP_LOG.replace(line, inside))
    assert post.preamp_noise(tmp_path)["vn_mv"] > 0
    write_preamp_run(tmp_path, PREAMP_LOG.replace(line, past))
    with pytest.raises(post.BenchError):
        post.preamp_noise(tmp_path)


def test_spectrum_from_just_below_10_mhz_passes_and_from_just_above_fails(tmp_path):
    write_preamp_run(tmp_path, lowest=6.999)
    assert post.preamp_noise(tmp_path)["preamp_density_nv"] == pytest.approx(60, rel=1e-6)
    write_preamp_run(tmp_path, lowest=7.001)
    with pytest.raises(post.BenchError, match="outside"):
        post.preamp_noise(tmp_path)


@pytest.mark.parametrize(
    "log",
    [
        PREAMP_LOG.replace("t_int_s = 1.8e-08\n", ""),
        PREAMP_LOG.replace("t_latch_s = 5e-10\n", ""),
        PREAMP_LOG.replace("gain = 2.5\n", ""),
        PREAMP_LOG.replace("c_out_f = 3e-14\n", ""),
        PREAMP_LOG.replace("temperature_c = 27\n", ""),
        PREAMP_LOG.replace("gain = 2.5", "gain = x"),
        PREAMP_LOG.replace("c_out_f = 3e-14", "c_out_f = nan"),
        PREAMP_LOG.replace("t_latch_s = 5e-10", "t_latch_s = "),
        PREAMP_LOG + "gain = 2.5\n",
    ],
)
def test_missing_or_garbled_preamp_log_fails(tmp_path, log):
    write_preamp_run(tmp_path, log)
    with pytest.raises(post.BenchError):
        post.preamp_noise(tmp_path)


@pytest.mark.parametrize("name", ["preamp_density.txt", "latch_density.txt"])
def test_missing_or_garbled_preamp_spectrum_fails(tmp_path, name):
    write_preamp_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(post.BenchError, match="missing"):
        post.preamp_noise(tmp_path)
    write_preamp_run(tmp_path)
    with open(tmp_path / name, "a") as spectrum:
        spectrum.write("1e12 x\n")
    with pytest.raises(post.BenchError):
        post.preamp_noise(tmp_path)


def test_command_prints_the_preamp_figures(tmp_path, monkeypatch, capsys):
    write_preamp_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["preamp_noise"]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["vn_mv", "vn_preamp_mv", "vn_reset_mv", "vn_latch_mv", "vn_preamp_white_mv", "preamp_density_nv",
                     "latch_density_nv", "c_out_ff"]
