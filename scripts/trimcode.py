#!/usr/bin/env python3
# =============================================================================
# trimcode.py  Pump trim code that calibration would pick
# =============================================================================

import argparse
import math
import sys

FREF         = 250e6
GATE         = 2048             # reset value of the GATE register
TRIM_TARGET  = 36811            # reset value of the TRIM_TARGET register
COUNT_RATIO  = 20               # divider ratio while the trim counts
CODE_LOWEST  = 16
CODE_HIGHEST = 63


class TrimError(ValueError):
    pass


def gate_count(frequency, gate=GATE, ratio=COUNT_RATIO, fref=FREF):
    """Divided edges in a gate of reference cycles that opens just after a divided edge."""
    if frequency is None or not math.isfinite(frequency) or frequency <= 0:
        raise TrimError(f"no usable oscillator frequency ({frequency})")
    count = math.floor(frequency * gate / (ratio * fref))
    if count >= 2**16:
        raise TrimError(f"{count} counts overflow the 16-bit gate counter")
    return count


def n_word(ratio):
    """N as the register holds it, 5 integer and 24 fraction bits."""
    if ratio is None or not math.isfinite(ratio) or not 0 < ratio < 32:
        raise TrimError(f"no usable ratio ({ratio})")
    whole = math.floor(ratio)
    fraction = round((ratio - whole) * 2**24)
    return (whole << 24) + fraction


def sar_code(count_low, count_high, ratio, target=TRIM_TARGET, gate=GATE):
    """The 7-bit result of cp_trim's search, before its limits are applied.

    The search keeps the largest code with (2 code - 1) x dcount x 2^30 at or
    under target x N x 2^12 x gate, which is code x dcount x 256 / N = target
    rounded half up at a 2048-cycle gate. A flat or falling count gives 127.
    """
    for name, value in (("count_low", count_low), ("count_high", count_high),
                        ("target", target), ("gate", gate)):
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise TrimError(f"{name} must be a whole number, not {value!r}")
    difference = count_high - count_low
    dcount = difference if difference > 0 else 0
    product = (target * (n_word(ratio) >> 12) * gate) & (2**48 - 1)

    code, mask = 0, 64
    while mask:
        trial = code | mask
        if ((2 * trial - 1) * dcount) << 30 <= product:
            code = trial
        mask >>= 1
    return code


def trim_code(frequency_low, frequency_high, ratio, target=TRIM_TARGET, gate=GATE):
    """Counts at the two trim presets and the code, held to the trim's range.

    Returns a dictionary of the two counts, their difference, the search's
    own result and the code. Calibration fails instead of clipping, so a
    result outside 16 to 63 is marked clipped.
    """
    count_low = gate_count(frequency_low, gate)
    count_high = gate_count(frequency_high, gate)
    found = sar_code(count_low, count_high, ratio, target, gate)
    code = min(max(found, CODE_LOWEST), CODE_HIGHEST)
    return {"count_low": count_low, "count_high": count_high,
            "dcount": count_high - count_low, "sar_code": found, "code": code,
            "clipped": code != found}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim code from the oscillator frequencies "
                                                 "at the two trim presets.")
    parser.add_argument("frequency_low", type=float, help="Hz at the low trim preset")
    parser.add_argument("frequency_high", type=float, help="Hz at the high trim preset")
    parser.add_argument("--ratio", type=float, required=True, help="mean division ratio N")
    parser.add_argument("--target", type=int, default=TRIM_TARGET)
    parser.add_argument("--gate", type=int, default=GATE)
    args = parser.parse_args(argv)
    try:
        result = trim_code(args.frequency_low, args.frequency_high, args.ratio,
                           args.target, args.gate)
    except TrimError as error:
        print(f"trimcode: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {int(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
