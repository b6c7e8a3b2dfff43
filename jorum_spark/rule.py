"""Offset of the controller's decision rule under charge noise"""

import math
import random
import sys

INJECTIONS = 64
SEED = 4021


def hits(threshold, sigma, rng, injections=INJECTIONS):
    """Hits of one block of injections at the target charge, threshold in LSB above the target."""
    if sigma == 0:
        chance = 1.0 if threshold < 0 else 0.0
    else:
        chance = 0.5 * math.erfc(threshold / (sigma * math.sqrt(2)))
    return sum(rng.random() < chance for _ in range(injections))


def trim(start, sigma, rng, injections=INJECTIONS):
    """The code that trim_ctrl picks for a pixel whose threshold is start - code LSB above the target.

    Follows the RTL step by step: a bit is cleared on half or more hits, the two counts that
    straddle half are kept, and the code above is taken when their sum is less than the
    injection count. A result of code 0 is tested once more at code 0.
    """
    half = injections // 2
    code = 8
    below = above = 0
    for bit in (3, 2, 1, 0):
        count = hits(start - code, sigma, rng, injections)
        fired = count >= half
        low, high = (below, count) if fired else (count, above)
        if fired:
            above = count
            code &= ~(1 << bit)
        else:
            below = count
        if bit:
            code |= 1 << (bit - 1)
            continue
        if code == 0:
            count = hits(start, sigma, rng, injections)
            if count >= half:
                return 0
            return 1 if count + above < injections else 0
        return code + 1 if code != 15 and low + high < injections else code
    return code


def mean_offset(sigma, pixels=4000, seed=SEED):
    """Mean and rms of the trimmed threshold above the target, in LSB, over pixels spread over
    one LSB inside the trim range."""
    if sigma < 0 or pixels < 1:
        raise ValueError("the noise must not be negative and at least one pixel is needed")
    rng = random.Random(seed)
    offsets = []
    for _ in range(pixels):
        start = rng.uniform(4.0, 11.0)
        offsets.append(start - trim(start, sigma, rng))
    mean = sum(offsets) / len(offsets)
    rms = math.sqrt(sum((value - mean) ** 2 for value in offsets) / len(offsets))
    return mean, rms


def main():
    for sigma in (0.0, 0.25, 0.5, 1.0, 1.6, 2.0):
        mean, rms = mean_offset(sigma)
        print(f"charge noise {sigma:.2f} LSB: trimmed offset {mean:+.3f} LSB mean, {rms:.3f} LSB rms")
        sys.stdout.flush()


if __name__ == "__main__":
    main()
