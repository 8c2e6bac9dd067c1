import importlib.util
import math
import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases" / "preamp_offset"
SCRIPT = Path(__file__).parent.parent / "benches" / "preamp_offset.py"
spec = importlib.util.spec_from_file_location("preamp_offset", SCRIPT)
preamp_offset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(preamp_offset)


def copy_runs(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASES / "runs", runs)
    return runs


def set_value(log, name, value):
    lines = [f"{name} = {value}" if line.startswith(f"{name} =") else line for line in log.read_text().splitlines()]
    log.write_text("\n".join(lines) + "\n")


def test_sigmas_match_the_hand_calculation():
    # pair sigmas by hand: input 10.89 / sqrt(32 * 1) * sqrt(2) = 2.7225 mV, latch cross
    # 10.89 / sqrt(32 * 0.35) * sqrt(2) = 4.6021 mV; the offset at 0.5 V is the root sum of
    # 0.94 * 2.7225, 0.30 * 6.5079, 0.25 * 4.6021, 0.05 * 8.1331, 0.017 * 19.923 and 0.001 * 26.032
    sizes = preamp_offset.device_sizes(CASES / "netlist.spice")
    offset, shift, worst = preamp_offset.figures(preamp_offset.read_runs(CASES / "runs")["tt"], sizes)
    assert offset[0.5] == pytest.approx(3.459, abs=0.002)
    assert shift[0.25][0] == pytest.approx(0.01 * 2.7225, rel=1e-3)
    assert shift[0.0][0] == pytest.approx(0.02 * 4.6021, rel=1e-3)
    assert worst == 0.0


@pytest.mark.parametrize("larger, folder", [(0.25, "tt_vcmin_0.25"), (0.0, "tt_vcmin_0.0")])
def test_worst_shift_is_the_larger_in_either_order(tmp_path, larger, folder):
    runs = copy_runs(tmp_path)
    set_value(runs / folder / "run.log", "sens_latch_nfet", "1.5e-01")
    sizes = preamp_offset.device_sizes(CASES / "netlist.spice")
    _, shift, worst = preamp_offset.figures(preamp_offset.read_runs(runs)["tt"], sizes)
    assert worst == larger
    assert shift[larger][0] > 0.1 * 8.13 * 0.99


def test_report_prints_each_common_mode(capsys):
    assert preamp_offset.main(["--netlist", str(CASES / "netlist.spice"), str(CASES / "runs")]) == 0
    text = capsys.readouterr().out
    assert "tt shift sigma 0.5 to 0.25 V: 0.027 mV" in text
    assert "tt worst shift sigma: 0.092 mV at 0 V" in text


def test_missing_run_log_fails(tmp_path, capsys):
    runs = copy_runs(tmp_path)
    (runs / "tt_vcmin_0.25" / "run.log").unlink()
    assert preamp_offset.main(["--netlist", str(CASES / "netlist.spice"), str(runs)]) == 1
    assert "missing run log" in capsys.readouterr().err


def test_garbled_sensitivity_fails(tmp_path, capsys):
    runs = copy_runs(tmp_path)
    set_value(runs / "tt_vcmin_0.0" / "run.log", "sens_input", "9.4e-0x")
    assert preamp_offset.main(["--netlist", str(CASES / "netlist.spice"), str(runs)]) == 1
    assert "sens_input = '9.4e-0x' is not a number" in capsys.readouterr().err


def test_missing_reference_common_mode_fails(tmp_path, capsys):
    runs = copy_runs(tmp_path)
    shutil.rmtree(runs / "tt_vcmin_0.5")
    assert preamp_offset.main(["--netlist", str(CASES / "netlist.spice"), str(runs)]) == 1
    assert "lacks the run at 0.5 V" in capsys.readouterr().err


def test_latch_difference_just_above_the_limit_passes(tmp_path):
    runs = copy_runs(tmp_path)
    set_value(runs / "tt_vcmin_0.5" / "run.log", "smallest_gap_v", "1.01e-03")
    assert preamp_offset.main(["--netlist", str(CASES / "netlist.spice"), str(runs)]) == 0


def test_latch_difference_just_below_the_limit_fails(tmp_path, capsys):
    runs = copy_runs(tmp_path)
    set_value(runs / "tt_vcmin_0.5" / "run.log", "smallest_gap_v", "0.99e-03")
    assert preamp_offset.main(["--netlist", str(CASES / "netlist.spice"), str(runs)]) == 1
    assert "latch nodes 0.00099 V apart" in capsys.readouterr().err


def test_missing_latch_difference_fails(tmp_path, capsys):
    runs = copy_runs(tmp_path)
    log = runs / "tt_vcmin_0.25" / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("smallest_gap_v")))
    assert preamp_offset.main(["--netlist", str(CASES / "netlist.spice"), str(runs)]) == 1
    assert "no smallest latch difference" in capsys.readouterr().err


def test_netlist_without_a_device_fails(tmp_path, capsys):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text((CASES / "netlist.spice").read_text().replace("XMLN1 ", "XMLNX "))
    assert preamp_offset.main(["--netlist", str(netlist), str(CASES / "runs")]) == 1
    assert "no device XMLN1" in capsys.readouterr().err


def test_empty_folder_fails(tmp_path, capsys):
    assert preamp_offset.main(["--netlist", str(CASES / "netlist.spice"), str(tmp_path)]) == 1
    assert "no preamp_sensitivity runs" in capsys.readouterr().err
