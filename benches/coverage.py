#!/usr/bin/env python3
"""Coverage of the word search: residual offset and unresolved share from the offset equation.

V(s) = (1/4) sum s_i delta_i + V_L + n, searched as dt_calibration searches: the 70 words in
ascending order, COUNT decisions each, and the first word of smallest |CNT_P - CNT_N| kept while
it is below COUNT.
"""

import argparse
import itertools
import math

import numpy as np

UNITS = 8
WORDS = np.array([word for word in range(1 << UNITS) if bin(word).count("1") == UNITS // 2])
SIGNS = np.array([[1.0 if word >> unit & 1 else -1.0 for unit in range(UNITS)] for word in WORDS])
INSTANCES = 20000
SEED = 2026

# batches as large as the model population, and the residual row's limit
BATCHES = 200
BATCH_INSTANCES = 200
RESIDUAL_LIMIT_MV = 1.0


def search(sigma_unit, sigma_latch, sigma_noise, count, instances=INSTANCES, seed=SEED, latch_mean=0.0):
    """Residual offset of every instance after the search, and whether it ended resolved."""
    if min(sigma_unit, sigma_latch) < 0 or sigma_noise <= 0 or count < 1:
        raise ValueError("sigmas must be non-negative, the noise positive and the count at least 1")
    generator = np.random.default_rng(seed)
    delta = generator.normal(0.0, sigma_unit, (instances, UNITS))
    latch = generator.normal(latch_mean, sigma_latch, (instances, 1))
    offsets = delta @ SIGNS.T / 4.0 + latch
    # outp wins a decision when the offset plus the noise is above zero
    share = 0.5 * (1.0 + np.vectorize(math.erf)(offsets / (sigma_noise * math.sqrt(2.0))))
    high = generator.binomial(count, share)
    magnitude = np.abs(2 * high - count)
    best = np.argmin(magnitude, axis=1)
    resolved = magnitude[np.arange(instances), best] < count
    best[~resolved] = 0
    return offsets[np.arange(instances), best], resolved, offsets[:, 0]


def summary(sigma_unit, sigma_latch, sigma_noise, count, instances=INSTANCES, seed=SEED):
    residual, resolved, uncalibrated = search(sigma_unit, sigma_latch, sigma_noise, count, instances, seed)
    return {
        "residual_sigma_mv": float(np.std(residual)),
        "residual_p997_mv": float(np.percentile(np.abs(residual), 99.7)),
        "unresolved_pct": 100.0 * float(np.mean(~resolved)),
        "uncalibrated_sigma_mv": float(np.std(uncalibrated)),
    }


def batches(sigma_unit, sigma_latch, sigma_noise, count, latch_mean=0.0, number=BATCHES,
            instances=BATCH_INSTANCES, seed=SEED):
    """Residual sigma (rms about zero, as the model population prints it) and unresolved count of each batch."""
    if number < 1 or instances < 2:
        raise ValueError("a batch spread needs at least one batch of two or more instances")
    residual, resolved, _ = search(sigma_unit, sigma_latch, sigma_noise, count, number * instances, seed, latch_mean)
    sigmas = np.sqrt(np.mean(residual.reshape(number, instances) ** 2, axis=1))
    unresolved = np.sum(~resolved.reshape(number, instances), axis=1)
    return sigmas, unresolved


def batch_summary(sigma_unit, sigma_latch, sigma_noise, count, latch_mean=0.0, limit=RESIDUAL_LIMIT_MV, **options):
    sigmas, unresolved = batches(sigma_unit, sigma_latch, sigma_noise, count, latch_mean, **options)
    return {
        "residual_batch_share": float(np.mean(sigmas > limit)),
        "residual_batch_median_mv": float(np.median(sigmas)),
        "unresolved_batch_mean": float(np.mean(unresolved)),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--unit", type=float, nargs="+", required=True, help="unit offset sigmas, mV")
    parser.add_argument("--latch", type=float, nargs="+", required=True, help="latch-stage offset sigmas, mV")
    parser.add_argument("--noise", type=float, nargs="+", required=True, help="input noise sigmas, mV")
    parser.add_argument("--count", type=int, nargs="+", default=[64, 4])
    parser.add_argument("--batches", action="store_true",
                        help=f"{BATCHES} batches of {BATCH_INSTANCES} instances in place of one population")
    arguments = parser.parse_args()
    if arguments.batches:
        print("| sigma_unit | sigma_L | sigma_n | COUNT | median batch residual | batches over 1 mV | unresolved a batch |")
    else:
        print("| sigma_unit | sigma_L | sigma_n | COUNT | residual sigma | residual 99.7 % | unresolved |")
    print("|---|---|---|---|---|---|---|")
    for unit, latch, noise, count in itertools.product(arguments.unit, arguments.latch, arguments.noise, arguments.count):
        point = f"| {unit:.2f} mV | {latch:.2f} mV | {noise:.2f} mV | {count} "
        if arguments.batches:
            figures = batch_summary(unit, latch, noise, count)
            print(point + f"| {figures['residual_batch_median_mv']:.2f} mV | {100 * figures['residual_batch_share']:.1f} % "
                  f"| {figures['unresolved_batch_mean']:.1f} |")
        else:
            figures = summary(unit, latch, noise, count)
            print(point + f"| {figures['residual_sigma_mv']:.2f} mV | {figures['residual_p997_mv']:.2f} mV "
                  f"| {figures['unresolved_pct']:.2f} % |")


if __name__ == "__main__":
    main()
