"""Behavioural Monte Carlo of DNL and INL under unit-capacitor mismatch.

Each group of weight w is drawn as w C plus a Gaussian error of variance
w sigma0², independently on each side. The code transitions come exactly from
the drawn weights (engine.transition_levels), and DNL and INL use an endpoint
fit through the first and last transitions.
"""

import argparse
import math
import sys

import numpy as np

from belcap import engine
from belcap.arguments import Parser, UsageError
from belcap import scheme as schemes

DEFAULT_SAMPLES = 500
DEFAULT_SIGMA = 0.01
DEFAULT_SEED = 1
DEFAULT_SCHEMES = ("split", "monotonic")
LEAST_SAMPLES = 2

# At the sigma0/C floor the RMS DNL is about 2e-6 LSB, far above the 1e-13 LSB that rounding leaves in the
# transition levels. At the ceiling a 1-unit group is drawn negative with probability Phi(-10), about 8e-24,
# so no run of any feasible size draws one.
SIGMA_FLOOR = 1e-6
SIGMA_CEILING = 0.1

# reference paper, Section 3.6, for comparison only
PAPER_RMS_DNL = 0.152
PAPER_RMS_INL = 0.161
PAPER_RATIO = math.sqrt(2)


class MismatchError(Exception):
    pass


def linearity(levels):
    """DNL (..., codes - 2) and INL (..., codes - 1) in LSB from transition levels (..., codes - 1)."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape[-1] < 3:
        raise MismatchError(f"{levels.shape[-1]} transitions, at least 3 are needed for DNL and INL")
    if not np.all(np.isfinite(levels)):
        raise MismatchError("a transition level is not finite")
    span = levels[..., -1] - levels[..., 0]
    if np.any(span <= 0):
        raise MismatchError("the last transition does not lie above the first, so there is no endpoint fit")
    lsb = span / (levels.shape[-1] - 1)
    dnl = np.diff(levels, axis=-1) / lsb[..., None] - 1
    inl = (levels - levels[..., :1]) / lsb[..., None] - np.arange(levels.shape[-1])
    return dnl, inl


def rms(values):
    return np.sqrt(np.mean(np.square(values), axis=-1))


def worst(values):
    """Index and value of the entry of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise MismatchError("no values to pick the worst from")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def largest(values):
    """Index and value of the largest entry."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise MismatchError("no values to pick the largest from")
    index = int(np.argmax(values))
    return index, float(values[index])


def draw(scheme, samples, sigma, rng):
    weights = np.array(scheme.weights, dtype=float)
    errors = rng.standard_normal((samples, 2, len(weights))) * sigma * np.sqrt(weights)
    return engine.capacitances(weights + errors, (samples, 2, len(weights)), "drawn capacitance")


def monte_carlo(name, samples, sigma, seed):
    if samples < 2:
        raise MismatchError(f"{samples} samples, at least 2 are needed for a spread")
    if not math.isfinite(sigma) or sigma < 0:
        raise MismatchError(f"sigma0/C {sigma!r} is not a finite number of zero or more")
    scheme = schemes.get(name)
    capacitance = draw(scheme, samples, sigma, np.random.default_rng(seed))
    levels = engine.transition_levels(scheme, capacitance, capacitance.sum(axis=2))
    dnl, inl = linearity(levels)
    return {"dnl": dnl, "inl": inl}


def summary(result):
    dnl, inl = result["dnl"], result["inl"]
    dnl_code, dnl_spread = largest(dnl.std(axis=0))
    inl_code, inl_spread = largest(inl.std(axis=0))
    dnl_index, dnl_worst = worst(dnl)
    inl_index, inl_worst = worst(inl)
    return {
        "rms_dnl": float(rms(dnl).mean()),
        "rms_inl": float(rms(inl).mean()),
        "dnl_sigma": (dnl_spread, dnl_code + 1),
        "inl_sigma": (inl_spread, inl_code + 1),
        "dnl_worst": (dnl_worst, dnl_index % dnl.shape[1] + 1),
        "inl_worst": (inl_worst, inl_index % inl.shape[1] + 1),
    }


def report(names, samples, sigma, seed, out):
    out(f"samples = {samples}  (Monte Carlo, seed {seed}, sigma0/C = {100 * sigma:g} %, group error variance proportional to weight)")
    out("method = exact thresholds  (transition c-1 to c at the threshold of the decision where the codes part, endpoint fit)")
    results = {}
    for name in names:
        result = summary(monte_carlo(name, samples, sigma, seed))
        results[name] = result
        out(f"mismatch.{name}.rms_dnl = {result['rms_dnl']:.4f} LSB  (RMS over codes 1 to 1022, mean of {samples} samples)")
        out(f"mismatch.{name}.rms_inl = {result['rms_inl']:.4f} LSB  (RMS over codes 1 to 1023, mean of {samples} samples)")
        out(f"mismatch.{name}.dnl_sigma = {result['dnl_sigma'][0]:.4f} LSB  (spread over samples at code {result['dnl_sigma'][1]}, the largest)")
        out(f"mismatch.{name}.inl_sigma = {result['inl_sigma'][0]:.4f} LSB  (spread over samples at code {result['inl_sigma'][1]}, the largest)")
        out(f"mismatch.{name}.dnl_worst = {result['dnl_worst'][0]:+.4f} LSB  (largest magnitude of all samples, at code {result['dnl_worst'][1]})")
        out(f"mismatch.{name}.inl_worst = {result['inl_worst'][0]:+.4f} LSB  (largest magnitude of all samples, at code {result['inl_worst'][1]})")
    if "split" in results:
        out(f"literature.split.rms_dnl = {PAPER_RMS_DNL} LSB  (reference paper, Section 3.6, comparison only)")
        out(f"literature.split.rms_inl = {PAPER_RMS_INL} LSB  (reference paper, Section 3.6, comparison only)")
    if "split" in results and "monotonic" in results:
        for key in ("rms_dnl", "rms_inl", "dnl_sigma", "inl_sigma"):
            split, monotonic = results["split"][key], results["monotonic"][key]
            if isinstance(split, tuple):
                split, monotonic = split[0], monotonic[0]
            if split <= 0:
                raise MismatchError(f"split {key} is {split}, so no ratio can be formed")
            out(f"mismatch.ratio.{key} = {monotonic / split:.3f}  (monotonic over split, against sqrt(2) = {PAPER_RATIO:.3f} of the reference paper)")


def whole(text):
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"invalid int value: '{text}'") from None


def sample_count(text):
    value = whole(text)
    if value < LEAST_SAMPLES:
        raise argparse.ArgumentTypeError(f"{value} samples, at least {LEAST_SAMPLES} are needed for a spread")
    return value


def seed(text):
    value = whole(text)
    if value < 0:
        raise argparse.ArgumentTypeError(f"seed {value} is negative")
    return value


def sigma_fraction(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"invalid float value: '{text}'") from None
    if not SIGMA_FLOOR <= value <= SIGMA_CEILING:
        raise argparse.ArgumentTypeError(f"sigma0/C '{text}' lies outside {SIGMA_FLOOR:g} to {SIGMA_CEILING:g}")
    return value


def main(argv=None):
    parser = Parser(prog="belcap mismatch", description="behavioural Monte Carlo of RMS DNL and INL")
    parser.add_argument("--samples", type=sample_count, default=DEFAULT_SAMPLES, help="Monte Carlo samples, at least 2")
    parser.add_argument("--sigma", type=sigma_fraction, default=DEFAULT_SIGMA, help="sigma0/C of the unit capacitor")
    parser.add_argument("--seed", type=seed, default=DEFAULT_SEED, help="seed of the random draws, 0 or more")
    parser.add_argument("--scheme", action="append", help="scheme to study, repeatable (default split and monotonic)")
    lines = []
    try:
        args = parser.parse_args(argv)
        report(args.scheme or DEFAULT_SCHEMES, args.samples, args.sigma, args.seed, lines.append)
    except UsageError as error:
        print(f"belcap mismatch: {error}", file=sys.stderr)
        return 2
    except (MismatchError, engine.EngineError, schemes.SchemeError) as error:
        print(f"belcap mismatch: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
