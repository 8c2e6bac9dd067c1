import math

import numpy as np
import pytest

from belcap import engine, mismatch
from belcap import scheme as schemes


@pytest.fixture(scope="module")
def monte_carlo():
    return {name: mismatch.summary(mismatch.monte_carlo(name, 500, 0.01, 1)) for name in ("split", "monotonic")}


def levels_of(capacitance, name="split"):
    scheme = schemes.get(name)
    capacitance = np.asarray(capacitance, dtype=float)
    return engine.transition_levels(scheme, capacitance, capacitance.sum(axis=-1))


def test_cm_group_drawn_as_60_units():
    weights = schemes.get("split").weights
    capacitance = np.array([weights, weights], dtype=float)
    capacitance[0, 0] = 60
    dnl, inl = mismatch.linearity(levels_of(capacitance))
    # DNL index c - 1 is code c; P's Cm unit of 64 moves at the 1/8 codes unless P's Cm is at Gnd
    assert dnl[127] == pytest.approx(-4, abs=0.25)
    assert dnl[383] == pytest.approx(-3, abs=0.25) and dnl[639] == pytest.approx(-3, abs=0.25)
    assert dnl[895] == pytest.approx(0, abs=0.1)
    assert int(np.argmin(dnl)) == 127
    # step 2 moves P's whole Cm, now 124 units against Cl's 128, which widens code 511
    assert mismatch.worst(dnl) == (510, pytest.approx(4, abs=0.25))


def test_ideal_weights_give_zero_dnl_and_inl():
    weights = schemes.get("monotonic").weights
    dnl, inl = mismatch.linearity(levels_of([weights, weights], "monotonic"))
    assert dnl.shape == (1022,) and inl.shape == (1023,)
    assert np.allclose(dnl, 0, atol=1e-9) and np.allclose(inl, 0, atol=1e-9)


def test_endpoint_fit_by_hand():
    # transitions at 0, 1.5, 2, 3: the fit LSB is 1, widths 1.5, 0.5, 1
    dnl, inl = mismatch.linearity([0.0, 1.5, 2.0, 3.0])
    assert dnl == pytest.approx([0.5, -0.5, 0.0])
    assert inl == pytest.approx([0.0, 0.5, 0.0, 0.0])


def test_endpoint_fit_removes_gain():
    dnl, inl = mismatch.linearity(np.arange(10) * 0.9 + 3)
    assert np.allclose(dnl, 0) and np.allclose(inl, 0)


@pytest.mark.parametrize(
    "levels, message",
    [
        ([0.0, 1.0], "at least 3"),
        ([0.0, np.nan, 2.0], "not finite"),
        ([0.0, 1.0, 0.0], "no endpoint fit"),
        ([1.0, 0.5, 0.0], "no endpoint fit"),
    ],
)
def test_bad_transitions_fail(levels, message):
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.linearity(levels)


def test_span_just_past_zero():
    dnl, _inl = mismatch.linearity([0.0, 0.5, 1e-12])
    assert np.all(np.isfinite(dnl))
    with pytest.raises(mismatch.MismatchError):
        mismatch.linearity([0.0, 0.5, 0.0])


@pytest.mark.parametrize("values, index, value", [([-3.0, 2.0], 0, -3.0), ([2.0, -3.0], 1, -3.0), ([3.0, -2.0], 0, 3.0), ([-2.0, 3.0], 1, 3.0)])
def test_worst_keeps_sign_in_either_order(values, index, value):
    assert mismatch.worst(values) == (index, value)


@pytest.mark.parametrize("values, index, value", [([1.0, 2.0], 1, 2.0), ([2.0, 1.0], 0, 2.0), ([-1.0, -2.0], 0, -1.0)])
def test_largest_in_either_order(values, index, value):
    assert mismatch.largest(values) == (index, value)


def test_empty_picks_fail():
    with pytest.raises(mismatch.MismatchError):
        mismatch.worst([])
    with pytest.raises(mismatch.MismatchError):
        mismatch.largest([])


@pytest.mark.parametrize("flip", [False, True])
def test_summary_picks_the_right_codes_in_either_order(flip):
    # two samples of three codes; code 1 spreads most in DNL, code 3 holds the worst INL
    dnl = np.array([[0.3, 0.0, 0.1], [-0.3, 0.05, 0.1]])
    inl = np.array([[0.0, 0.1, -0.4, 0.0], [0.0, 0.2, 0.35, 0.0]])
    if flip:
        dnl, inl = dnl[::-1], inl[::-1]
    result = mismatch.summary({"dnl": dnl, "inl": inl})
    assert result["dnl_sigma"] == (pytest.approx(0.3), 1)
    assert result["inl_sigma"] == (pytest.approx(0.375), 3)
    assert result["dnl_worst"] == (pytest.approx(0.3), 1) or result["dnl_worst"] == (pytest.approx(-0.3), 1)
    assert result["inl_worst"] == (pytest.approx(-0.4), 3)
    assert result["rms_dnl"] == pytest.approx(np.mean([math.sqrt((0.09 + 0.01) / 3), math.sqrt((0.09 + 0.0025 + 0.01) / 3)]))


def test_worst_dnl_pick_with_unequal_magnitudes():
    dnl = np.array([[0.2, 0.0, -0.5], [0.1, 0.6, 0.0]])
    inl = np.zeros((2, 4))
    assert mismatch.summary({"dnl": dnl, "inl": inl})["dnl_worst"] == (pytest.approx(0.6), 2)
    assert mismatch.summary({"dnl": -dnl[::-1], "inl": inl})["dnl_worst"] == (pytest.approx(-0.6), 2)


def test_fixed_seed_repeats():
    first = mismatch.monte_carlo("split", 20, 0.01, 7)
    again = mismatch.monte_carlo("split", 20, 0.01, 7)
    other = mismatch.monte_carlo("split", 20, 0.01, 8)
    assert np.array_equal(first["dnl"], again["dnl"])
    assert not np.array_equal(first["dnl"], other["dnl"])


def test_samples_and_sigma_limits():
    mismatch.monte_carlo("split", 2, 0.0, 1)
    with pytest.raises(mismatch.MismatchError, match="at least 2"):
        mismatch.monte_carlo("split", 1, 0.01, 1)
    with pytest.raises(mismatch.MismatchError, match="zero or more"):
        mismatch.monte_carlo("split", 2, -1e-9, 1)
    with pytest.raises(mismatch.MismatchError, match="zero or more"):
        mismatch.monte_carlo("split", 2, float("nan"), 1)


def test_zero_sigma_gives_zero_dnl():
    result = mismatch.monte_carlo("monotonic", 2, 0.0, 1)
    assert np.allclose(result["dnl"], 0, atol=1e-9)


def test_sigma_that_draws_a_negative_capacitor_fails():
    with pytest.raises(engine.EngineError, match="negative"):
        mismatch.monte_carlo("split", 50, 1.0, 1)


def test_unknown_scheme_fails():
    with pytest.raises(schemes.SchemeError, match="unknown scheme"):
        mismatch.monte_carlo("tri-level", 10, 0.01, 1)


def test_split_mid_scale_dnl_spread_by_hand(monte_carlo):
    # Code 511 parts from 512 at decision 10 after N high, then P high nine times. Its
    # transition is 0.5 (2 Cm - 1) / Ctot - 0.5 on the P side alone, whose spread is
    # that of Cm - Cl, sqrt(128 + 128) sigma0 = 0.16 LSB.
    spread, code = monte_carlo["split"]["dnl_sigma"]
    assert code == 511
    assert spread == pytest.approx(0.16, rel=0.1)


def test_monotonic_quarter_scale_inl_spread_by_hand(monte_carlo):
    # the 256-unit group alone sets the quarter-scale transitions, sqrt(256) sigma0 = 0.16 LSB
    assert monte_carlo["monotonic"]["inl_sigma"][0] == pytest.approx(0.16, rel=0.1)


@pytest.mark.xfail(strict=True, reason="mean RMS over codes is 0.025 LSB; the paper's 0.152 reads as a spread at the worst code, which is 0.159 here")
def test_split_rms_dnl_against_paper(monte_carlo):
    assert monte_carlo["split"]["rms_dnl"] == pytest.approx(0.152, rel=0.05)


@pytest.mark.xfail(strict=True, reason="mean RMS over codes is 0.077 LSB and the largest spread 0.112 LSB at code 768, against the paper's 0.161")
def test_split_rms_inl_against_paper(monte_carlo):
    assert monte_carlo["split"]["rms_inl"] == pytest.approx(0.161, rel=0.05)


@pytest.mark.xfail(
    strict=True,
    reason="the split's mid-scale DNL rests on Cm against Cl of one side after step 2, 0.16 LSB like the monotonic's; "
    "the paper's sqrt(2) neglects the mismatch of the total capacitance",
)
def test_dnl_ratio_against_paper(monte_carlo):
    ratio = monte_carlo["monotonic"]["rms_dnl"] / monte_carlo["split"]["rms_dnl"]
    assert ratio == pytest.approx(math.sqrt(2), rel=0.05)


@pytest.mark.xfail(strict=True, reason="the ratio of mean RMS INL is 1.56; the ratio of the largest INL spreads is 1.43")
def test_inl_ratio_against_paper(monte_carlo):
    ratio = monte_carlo["monotonic"]["rms_inl"] / monte_carlo["split"]["rms_inl"]
    assert ratio == pytest.approx(math.sqrt(2), rel=0.05)


def test_command_prints_both_schemes(capsys):
    assert mismatch.main(["--samples", "20"]) == 0
    out = capsys.readouterr().out
    for key in ("rms_dnl", "rms_inl", "dnl_sigma", "inl_sigma", "dnl_worst", "inl_worst"):
        assert f"mismatch.split.{key} = " in out and f"mismatch.monotonic.{key} = " in out
    assert "literature.split.rms_dnl = 0.152 LSB" in out
    assert "mismatch.ratio.rms_dnl = " in out


@pytest.mark.parametrize(
    "argv, status, message",
    [
        (["--samples", "many"], 2, "argument --samples: invalid int value: 'many'"),
        (["--samples", "1"], 2, "argument --samples: 1 samples, at least 2 are needed"),
        (["--samples", "0"], 2, "argument --samples: 0 samples, at least 2 are needed"),
        (["--sigma", "one percent"], 2, "argument --sigma: invalid float value"),
        (["--sigma=-0.01"], 2, "argument --sigma: sigma0/C '-0.01' lies outside 1e-06 to 0.1"),
        (["--sigma", "0"], 2, "argument --sigma: sigma0/C '0' lies outside"),
        (["--sigma", "1e-12"], 2, "argument --sigma: sigma0/C '1e-12' lies outside"),
        (["--sigma", "0.99e-6"], 2, "argument --sigma: sigma0/C '0.99e-6' lies outside"),
        (["--sigma", "0.101"], 2, "argument --sigma: sigma0/C '0.101' lies outside"),
        (["--sigma", "1"], 2, "argument --sigma: sigma0/C '1' lies outside"),
        (["--sigma", "nan"], 2, "argument --sigma: sigma0/C 'nan' lies outside"),
        (["--seed", "-1"], 2, "argument --seed: seed -1 is negative"),
        (["--seed", "1.5"], 2, "argument --seed: invalid int value"),
        (["--scheme", "segmented"], 1, "unknown scheme"),
        (["--seed"], 2, "expected one argument"),
    ],
)
def test_command_failures(argv, status, message, capsys):
    assert mismatch.main(argv) == status
    captured = capsys.readouterr()
    assert captured.out == "" and message in captured.err


@pytest.mark.parametrize("argv", [["--samples", "2"], ["--sigma", "1e-6"], ["--sigma", "0.1"], ["--seed", "0"]])
def test_command_limits_just_inside(argv, capsys):
    assert mismatch.main(["--samples", "2", *argv]) == 0
    captured = capsys.readouterr()
    assert captured.err == ""
    assert "mismatch.ratio.rms_dnl = " in captured.out


def test_dnl_at_the_sigma_floor_scales_with_sigma():
    # far above rounding, the DNL of a fixed seed is proportional to sigma0/C
    floor = mismatch.monte_carlo("split", 2, mismatch.SIGMA_FLOOR, 1)["dnl"]
    nominal = mismatch.monte_carlo("split", 2, 0.01, 1)["dnl"]
    assert np.max(np.abs(floor)) > 1e-7
    assert floor * (0.01 / mismatch.SIGMA_FLOOR) == pytest.approx(nominal, rel=2e-3, abs=1e-4)


def test_no_unit_group_negative_at_the_sigma_ceiling():
    # a 1-unit group is negative with probability Phi(-1 / sigma0), about 8e-24 at the ceiling
    assert 0.5 * math.erfc(1 / mismatch.SIGMA_CEILING / math.sqrt(2)) < 1e-20
    result = mismatch.monte_carlo("split", 200, mismatch.SIGMA_CEILING, 1)
    assert np.all(np.isfinite(result["dnl"]))
