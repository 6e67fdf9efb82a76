#!/usr/bin/env python3
# =============================================================================
# trim_yield.py             untrimmed spread and trimmed yield from the model
# =============================================================================
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import regulator  # noqa: E402
from regulator import CODES, ModelError, NOMINAL_VOUT  # noqa: E402

VREF = 0.7
RESET_CODE = 4
TRIMMED_LIMIT_PCT = 1.5
PARTS = 100_000
SEED = 1
BETAS = [f"beta_{code}" for code in CODES]
NAMES = ["vos_uv", "gain_db", "vg0_v", "gate_v", "gate_100ua_v", "gate_10ma_v", *BETAS]

# -----------------------------------------------------------------------------
# Samples
# -----------------------------------------------------------------------------


def read_sample(text, names=NAMES):
    """The figures of one sample's log. A missing, repeated or non-finite figure fails."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^{re.escape(name)} = (\S+)$", text)
        if len(matches) != 1:
            raise ModelError(f"{name} was printed {len(matches)} times, not once")
        try:
            value = float(matches[0])
        except ValueError:
            raise ModelError(f"{name} is not a number: {matches[0]!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
        found[name] = value
    return found


def read_samples(folder, corner="tt"):
    """{name: array over the samples} from every sample folder of the corner."""
    logs = sorted(Path(folder).glob(f"{corner}_sample_*/command.log"))
    if len(logs) < 3:
        raise ModelError(f"{folder} holds {len(logs)} samples of {corner}, and a sigma needs three or more")
    samples = []
    for log in logs:
        try:
            samples.append(read_sample(log.read_text()))
        except ModelError as error:
            raise ModelError(f"{log.parent.name}: {error}") from None
    return {name: np.array([sample[name] for sample in samples]) for name in NAMES}


# -----------------------------------------------------------------------------
# Parts
# -----------------------------------------------------------------------------


def nearest_codes(volts, target=NOMINAL_VOUT):
    """For each part (row), the code whose output is nearest the target. A tie takes the lower code."""
    return np.argmin(np.abs(np.asarray(volts) - target), axis=1)


def worst_error_pct(volts, target=NOMINAL_VOUT):
    """For each part (row), the largest |VOUT / target - 1| over its columns, in percent."""
    return np.max(np.abs(np.asarray(volts) / target - 1), axis=1) * 100


def draw_parts(samples, parts=PARTS, seed=SEED):
    """(offsets, betas) of many parts: offsets in V, betas as a parts x codes array."""
    generator = np.random.default_rng(seed)
    offsets = generator.normal(samples["vos_uv"].mean() * 1e-6, samples["vos_uv"].std(ddof=1) * 1e-6, parts)
    ratios = np.column_stack([samples[name] for name in BETAS])
    betas = generator.multivariate_normal(ratios.mean(axis=0), np.cov(ratios, rowvar=False), parts, method="eigh")
    return offsets, betas


def outputs(samples, offsets, betas, gate):
    """VOUT of every part and code with the gate at the given level."""
    gain = 10 ** (samples["gain_db"].mean() / 20)
    gate0 = samples["vg0_v"].mean()
    return regulator.output_voltage(VREF, offsets[:, None], gate, gate0, gain, betas)


def trim_yield(samples, parts=PARTS, seed=SEED):
    """Figures of the untrimmed spread and of the trimmed yield."""
    offsets, betas = draw_parts(samples, parts, seed)
    nominal = outputs(samples, offsets, betas, samples["gate_v"].mean())
    untrimmed = (nominal[:, RESET_CODE] / NOMINAL_VOUT - 1) * 100

    # Supply and temperature stay at the run's corner, so the held error
    # covers the trim residual and the load alone, without line or drift.
    codes = nearest_codes(nominal)
    rows = np.arange(parts)
    held = [outputs(samples, offsets, betas, samples[name].mean())[rows, codes] for name in ("gate_100ua_v", "gate_10ma_v")]
    error = worst_error_pct(np.column_stack([nominal[rows, codes], *held]))

    mean, sigma = untrimmed.mean(), untrimmed.std(ddof=1)
    return {
        "samples": len(samples["vos_uv"]),
        "parts": parts,
        "vos_mean_uv": samples["vos_uv"].mean(),
        "vos_sigma_uv": samples["vos_uv"].std(ddof=1),
        "beta_reset_sigma_ppm": samples[BETAS[RESET_CODE]].std(ddof=1) / samples[BETAS[RESET_CODE]].mean() * 1e6,
        "untrimmed_mean_pct": mean,
        "untrimmed_sigma_pct": sigma,
        "untrimmed_3sigma_low_pct": mean - 3 * sigma,
        "untrimmed_3sigma_high_pct": mean + 3 * sigma,
        "trimmed_worst_pct": error.max(),
        "trimmed_yield_pct": (error <= TRIMMED_LIMIT_PCT).mean() * 100,
        "codes_outside_reset_pct": (codes != RESET_CODE).mean() * 100,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim yield of the model from one signoff mismatch run.")
    parser.add_argument("folder", help="the bench's folder of the run, holding CORNER_sample_N/command.log")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--parts", type=int, default=PARTS)
    args = parser.parse_args(argv)
    try:
        figures = trim_yield(read_samples(args.folder, args.corner), args.parts)
    except ModelError as error:
        print(f"trim_yield.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
