"""Wake-up time from the residues after power-down."""

import numpy as np

from .levels import STAGE_LSB
from .records import RecordError

SETTLED_SHARE = 0.01
SETTLED_TAIL = 3
NOMINAL_GAIN = 8.0
GAIN_SPREAD = 0.1


def coarse_remainder(vin, code_new):
    """Input less the dithered code's bin centre, Vin - (c_new - 15.5) LSB."""
    return vin - (code_new - 15.5) * STAGE_LSB


def check_record(residues, codes, codes_new):
    """Refuse a record with a residue that is not a number or a dither other than -1, 0 or +1."""
    if not np.all(np.isfinite(residues)):
        raise RecordError("a residue of the wake-up record is not a number")
    for code, code_new in zip(codes, codes_new):
        if not (0 <= code <= 31 and 0 <= code_new <= 31) or code_new - code not in (-1, 0, 1):
            raise RecordError(f"code {code} went to {code_new}")


def residue_gain(residues, remainders):
    """Residue gain from the dither: the slope of residue against coarse remainder.

    The ideal 8 would count the amplifier's static gain error, 3 to 4% with the drawn
    CDAC, as unsettled, so the gain is taken from the record itself. It is the slope
    over the last few conversions of each coarse remainder, which the two dither signs
    set a whole LSB apart. A remainder that occurs less often, such as that of a
    first conversion decided before the bias settles, is only checked. An offset does
    not move that slope, so holding each residue
    to the gain times its own remainder, with no offset, still fails a stage that comes
    to rest with an offset, a wrong code, a DAC bit that disagrees with its code or a
    clipped output. A gain more than 10% off 8 is no residue gain of this stage.
    """
    tails, used = [], 0
    for remainder in sorted(set(remainders)):
        tail = [k for k, x in enumerate(remainders) if x == remainder][-SETTLED_TAIL:]
        if len(tail) == SETTLED_TAIL:
            tails += tail
            used += 1
    if used < 2:
        raise RecordError(f"fewer than two remainders occur {SETTLED_TAIL} times, "
                          "so the dither gives no gain")
    x = np.array([remainders[k] for k in tails])
    y = np.array([residues[k] for k in tails])
    gain = float(np.polyfit(x, y, 1)[0])
    if abs(gain / NOMINAL_GAIN - 1.0) > GAIN_SPREAD:
        raise RecordError(f"residue gain {gain:.3f} is more than {GAIN_SPREAD:.0%} off {NOMINAL_GAIN:g}")
    return gain


def expected_residues(vin, residues, codes, codes_new):
    """Residue gain and the expected residue of every conversion at the known input."""
    check_record(residues, codes, codes_new)
    remainders = [coarse_remainder(vin, code_new) for code_new in codes_new]
    gain = residue_gain(residues, remainders)
    return gain, [gain * x for x in remainders]


def within(residue, expected):
    return abs(residue - expected) <= SETTLED_SHARE * abs(expected)


def settled_from(residues, expected):
    """Index of the first conversion from which every residue stays within 1% of expected."""
    inside = [within(r, e) for r, e in zip(residues, expected)]
    first = len(inside)
    while first > 0 and inside[first - 1]:
        first -= 1
    if first == len(inside):
        raise RecordError("the last residue is outside 1% of its expected value")
    return first


def wake_figures(release_ns, hold_ns, vin, residues, codes, codes_new, valid):
    """Wake time in ns, the count of valid residues outside 1% of expected, and the gain.

    The wake time is the later of the first valid residue and the first conversion
    from which every residue stays within 1% of the expected residue of the known
    input vin and its dithered code.
    """
    count = len(hold_ns)
    if count == 0 or not (len(residues) == len(codes) == len(codes_new) == len(valid) == count):
        raise RecordError("wake-up record is empty or its columns differ in length")
    if any(h <= release_ns for h in hold_ns):
        raise RecordError("a conversion is held before power-down is released")
    gain, expected = expected_residues(vin, residues, codes, codes_new)
    inside = [within(r, e) for r, e in zip(residues, expected)]
    first_settled = settled_from(residues, expected)

    flagged = [i for i in range(count) if valid[i]]
    if not flagged:
        raise RecordError("no residue is flagged valid")
    wake = max(hold_ns[flagged[0]], hold_ns[first_settled]) - release_ns
    unsettled = sum(1 for i in flagged if not inside[i])
    return float(wake), int(unsettled), gain
