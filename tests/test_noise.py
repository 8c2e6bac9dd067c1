import math

import numpy as np
import pytest

from belcap import noise

CELL = """\
.subckt comparator VDD VSS INP INN CLKC TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] OUTP OUTN
X1 xp INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8
X2 tail INP xp VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8
X3 xn INN tail VDD sky130_fd_pr__pfet_01v8_lvt W=64 L=0.35 nf=16 ad='int((nf+1)/2) * W/nf * 0.29'
X4 tail clkb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2
X5 lm lp xp VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
X6 lp lm xn VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
X7 lm lp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X8 VSS lm lp VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X9 xp clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X10 VSS clkb xn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X11 lp clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42
+ l=0.15
X12 lm clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X13 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
.ends
"""


def source(name):
    return next(entry for entry in noise.SOURCES if entry.name == name)


def test_split_and_swapped_devices_add_up():
    pair = noise.devices(CELL, source("pair_p"))
    assert (pair.width, pair.length, pair.fingers) == (64, 0.35, 16)
    assert pair.terminals == ("xdut.xp", "inp", "xdut.tail", "vdd")


def test_schematic_expressions_and_continuation_lines_are_read():
    assert noise.devices(CELL, source("pair_n")).width == 64
    assert noise.devices(CELL, source("reset_lp")).length == 0.15
    assert noise.devices(CELL, source("latch_np")).terminals == ("xdut.lp", "xdut.lm", "vss", "vss")


def test_every_source_is_found_in_the_cell():
    assert len([noise.devices(CELL, entry) for entry in noise.SOURCES]) == len(noise.SOURCES)


@pytest.mark.parametrize("edit, message", [
    (("X7 lm lp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n", ""), "no sky130_fd_pr__nfet_01v8_lvt with gate lp"),
    (("X2 tail INP xp VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8", "X2 tail INP xp VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8"), "differ in length"),
    (("X2 tail INP xp VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8", "X2 tail INP xp tail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8"), "differ in length or body"),
    (("X5 lm lp xp VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35", "X5 lm lp xp VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=2"), "m other than 1"),
    (("X9 xp clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", "X9 xp clkb VSS VSS sky130_fd_pr__nfet_01v8 l=0.15"), "no w in"),
    ((".subckt comparator ", ".subckt other "), "no device lines"),
])
def test_missing_or_garbled_device_fails(edit, message):
    text = CELL.replace(*edit)
    with pytest.raises(noise.NoiseError, match=message):
        for entry in noise.SOURCES:
            noise.devices(text, entry)


def test_gain_and_trip_point():
    step = noise.GAIN_STEP
    gain, trip = noise.gain_of(zero=40 * 0.4e-3, up=40 * (step + 0.4e-3), down=40 * (-step + 0.4e-3))
    assert gain == pytest.approx(40)
    assert trip == pytest.approx(-0.4e-3)


def test_swapped_sense_fails():
    with pytest.raises(noise.NoiseError, match="not positive"):
        noise.gain_of(zero=4e-3, up=-6e-3, down=14e-3)


def test_asymmetry_just_inside_passes_and_just_past_fails():
    # up - down = 20 mV; an asymmetry of 0.2 puts the middle of up and down 2 mV off the zero readout
    assert noise.MAX_ASYMMETRY == 0.2
    noise.gain_of(zero=0, up=10e-3 + 1.99e-3, down=-10e-3 + 1.99e-3)
    with pytest.raises(noise.NoiseError, match="not linear"):
        noise.gain_of(zero=0, up=10e-3 + 2.01e-3, down=-10e-3 + 2.01e-3)


def clean_waveform(gain_of_time, offset=0.0, start=0.0):
    """lp - lm over the clean run: gain_of_time(t) times the input of each measured period after its edge."""
    time = np.arange(0.0, noise.edge(6), 5e-12)
    difference = np.zeros_like(time)
    for period, level in zip(noise.CLEAN_MEASURED, (0.0, noise.GAIN_STEP, -noise.GAIN_STEP)):
        after = time - noise.edge(period)
        inside = (after >= start) & (after < noise.CLOCK_HIGH)
        difference[inside] = gain_of_time(after[inside]) * (level - offset)
    return time, difference


def test_readout_where_the_gain_reaches_its_level():
    # a gain rising 20 a nanosecond reaches READOUT_GAIN after READOUT_GAIN/20 ns
    time, difference = clean_waveform(lambda after: 20e9 * after, offset=0.3e-3)
    moment, zero, up, down = noise.readout_moment(time, difference)
    assert moment == pytest.approx(noise.READOUT_GAIN / 20 * 1e-9, abs=2e-12)
    gain, trip = noise.gain_of(zero, up, down)
    assert gain == pytest.approx(noise.READOUT_GAIN, rel=1e-3)
    assert trip == pytest.approx(0.3e-3, rel=1e-3)


def test_readout_of_a_gain_that_stays_low_fails():
    time, difference = clean_waveform(lambda after: np.minimum(10e9 * after, 0.99 * noise.READOUT_GAIN))
    with pytest.raises(noise.NoiseError, match="stays below"):
        noise.readout_moment(time, difference)


def test_readout_already_reached_at_the_edge_fails():
    time, difference = clean_waveform(lambda after: np.full_like(after, 1.2 * noise.READOUT_GAIN), start=-1e-9)
    with pytest.raises(noise.NoiseError, match="already reached"):
        noise.readout_moment(time, difference)


def test_noise_points_average_to_the_white_density():
    # hand calculation: a white density S averaged over a window T has the variance S/(2 T); the window
    # holds coarse, fine and late points, so a wrong spacing in the amplitude shows as a factor
    density = 4e-24
    end = 2e-9
    grid = noise.noise_grid(end)
    profiles = {"time": np.array([-1.0, 1.0]), "pair_p": np.full(2, density)}
    sized = [(source("pair_p"), noise.devices(CELL, source("pair_p")))]
    rng = np.random.default_rng(7)
    trials = 3000
    line = noise.noise_currents(profiles, sized, trials, (noise.RESET_WINDOW, end), rng)[0]
    numbers = np.array(line.split("pwl(", 1)[1].replace("+", " ").rstrip(")").split(), dtype=float)
    times, values = numbers[0::2], numbers[1::2]
    window = (-noise.CHANNEL_BEFORE_EDGE + 0.1e-9, end - 0.1e-9)
    means = []
    for trial in range(trials):
        start = noise.edge(2 * trial + 1)
        sample = np.linspace(start + window[0], start + window[1], 4000)
        means.append(np.interp(sample, times, values).mean())
    expected = density / (2 * (window[1] - window[0]))
    assert np.var(means) == pytest.approx(expected, rel=0.08)
    assert len(grid) > 100


def test_noise_grid_is_fine_about_the_edge_and_ends_at_the_window():
    grid = noise.noise_grid(2e-9)
    spacing = np.diff(grid)
    around = (grid[:-1] >= -noise.FINE_BEFORE) & (grid[1:] <= noise.FINE_AFTER)
    assert np.allclose(spacing[around], noise.FINE_STEP)
    assert grid[0] == -noise.RESET_WINDOW and grid[-1] == 2e-9
    assert np.all(spacing > 0)


@pytest.mark.parametrize("factor, passes", [(0.051, True), (0.049, False), (2.99, True), (3.01, False)])
def test_channel_factor_just_inside_passes_and_just_past_fails(factor, passes):
    current = 1e-6
    density = factor * 2 * noise.CHARGE * current
    if passes:
        assert noise.channel_factor(density, current, "pair") == pytest.approx(factor)
    else:
        with pytest.raises(noise.NoiseError, match="times 2qI"):
            noise.channel_factor(density, current, "pair")


def test_zero_current_fails():
    with pytest.raises(noise.NoiseError, match="not positive"):
        noise.channel_factor(1e-24, 0.0, "tail")


def write_table(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def test_table_of_wrdata_columns(tmp_path):
    rows = [[t, 2 * t, t, 3 * t] for t in np.arange(12) * 1e-9]
    write_table(tmp_path / "clean.txt", rows)
    time, (first, second) = noise.read_table(tmp_path / "clean.txt", 2)
    assert np.allclose(second, 3 * time) and np.allclose(first, 2 * time)


@pytest.mark.parametrize("damage", ["missing", "garbled", "short", "backwards"])
def test_missing_or_garbled_table_fails(tmp_path, damage):
    rows = [[t, t, t, t] for t in np.arange(12) * 1e-9]
    path = tmp_path / "clean.txt"
    if damage != "missing":
        write_table(path, rows)
    if damage == "garbled":
        path.write_text(path.read_text().replace("1.000000e-09", "1.0e-0x", 1))
    elif damage == "short":
        path.write_text("\n".join(path.read_text().splitlines()[:3]))
    elif damage == "backwards":
        write_table(path, rows[::-1])
    with pytest.raises(noise.NoiseError):
        noise.read_table(path, 2)


@pytest.mark.parametrize("text, passes", [(".temp 27\n", True), ("", False), (".temp 27\n.temp 85\n", False), (".temp hot\n", False)])
def test_header_temperature(tmp_path, text, passes):
    header = tmp_path / "header.sp"
    header.write_text("* corner\n" + text)
    if passes:
        assert noise.header_temperature(header) == pytest.approx(300.15)
    else:
        with pytest.raises(noise.NoiseError):
            noise.header_temperature(header)


def test_static_figures_of_a_bench_case(tmp_path):
    # hand calculation: 5 nV/sqrt(Hz) over 0.4 ns is 0.177 mV; a pair output of 2 x 2qI x 0.4 and a tail of 2qI x 0.15
    # at 10 uA and 30 uA
    frequency = np.logspace(3, 12, 400)
    pair = math.sqrt(2 * 2 * noise.CHARGE * 10e-6 * 0.4)
    tail = math.sqrt(2 * noise.CHARGE * 30e-6 * 0.15)
    for name, value in (("noise_density.txt", 5e-9), ("pair_output.txt", pair), ("tail_output.txt", tail)):
        (tmp_path / name).write_text("".join(f"{f:.10e} {value:.10e}\n" for f in frequency))
    log = "t_int_s = 4e-10\npair_current_a = 1e-05\ntail_current_a = 3e-05\n"
    window, static, pair_factor, tail_factor = noise.static_figures(tmp_path, log)
    assert static == pytest.approx(5e-9 / math.sqrt(2 * 4e-10), rel=0.03)
    assert (pair_factor, tail_factor) == (pytest.approx(0.4), pytest.approx(0.15))


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="missing noise spectrum"):
        noise.static_figures(tmp_path, "t_int_s = 4e-10\npair_current_a = 1e-05\ntail_current_a = 3e-05\n")


def test_command_without_header_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert noise.main(["--netlist", "n.spice", "--dir", "d"]) == 2
    assert "--header" in capsys.readouterr().err


def test_command_with_a_missing_netlist_fails(tmp_path, capsys):
    header = tmp_path / "header.sp"
    header.write_text(".temp 27\n")
    assert noise.main(["--header", str(header), "--netlist", str(tmp_path / "none.spice"), "--dir", str(tmp_path)]) == 1
    assert "missing netlist" in capsys.readouterr().err


def test_command_with_too_few_trials_fails(capsys):
    assert noise.main(["--header", "h", "--netlist", "n", "--dir", "d", "--trials", "9"]) == 2
    assert "fewer than 10" in capsys.readouterr().err


@pytest.mark.parametrize("sign", [1, -1])
def test_trip_just_inside_the_search_range_passes_and_at_its_edge_fails(sign):
    assert noise.checked_trip(sign * 0.89 * noise.TRIP_BOUND) == pytest.approx(sign * 0.89 * noise.TRIP_BOUND)
    with pytest.raises(noise.NoiseError, match="edge of the search range"):
        noise.checked_trip(sign * 0.91 * noise.TRIP_BOUND)


@pytest.mark.parametrize("log", ["", "trip_v = \n", "trip_v = 1e-3x\n", "trip_v = 1e-3\ntrip_v = 2e-3\n"])
def test_missing_garbled_or_repeated_log_value_fails(log):
    with pytest.raises(noise.NoiseError):
        noise.read_value(log, "trip_v")
