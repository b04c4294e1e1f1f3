"""Wake-up time from the residues after power-down."""

import numpy as np

from .records import RecordError

SETTLED_SHARE = 0.01
SETTLED_TAIL = 3


def settled_values(residues, signs):
    """Settled residue for each dither sign: the mean of its last few conversions."""
    settled = {}
    for sign in sorted(set(signs)):
        tail = [r for r, s in zip(residues, signs) if s == sign][-SETTLED_TAIL:]
        if len(tail) < SETTLED_TAIL:
            raise RecordError(f"only {len(tail)} conversions with dither {sign:+d} to settle on")
        settled[sign] = float(np.mean(tail))
    return settled


def within(residue, settled):
    return abs(residue - settled) <= SETTLED_SHARE * abs(settled)


def settled_from(residues, signs):
    """Index of the first conversion from which every residue stays within 1% of settled."""
    settled = settled_values(residues, signs)
    inside = [within(r, settled[s]) for r, s in zip(residues, signs)]
    first = len(inside)
    while first > 0 and inside[first - 1]:
        first -= 1
    if first == len(inside):
        raise RecordError("the last residue is outside 1% of settled")
    return first


def wake_figures(release_ns, hold_ns, residues, signs, valid):
    """Wake time in ns and the count of valid residues outside 1% of settled.

    The wake time is the later of the first valid residue and the first conversion
    from which every residue stays within 1% of the settled value for its sign.
    """
    count = len(hold_ns)
    if count == 0 or not (len(residues) == len(signs) == len(valid) == count):
        raise RecordError("wake-up record is empty or its columns differ in length")
    if any(h <= release_ns for h in hold_ns):
        raise RecordError("a conversion is held before power-down is released")
    settled = settled_values(residues, signs)
    inside = [within(r, settled[s]) for r, s in zip(residues, signs)]
    first_settled = settled_from(residues, signs)

    flagged = [i for i in range(count) if valid[i]]
    if not flagged:
        raise RecordError("no residue is flagged valid")
    wake = max(hold_ns[flagged[0]], hold_ns[first_settled]) - release_ns
    unsettled = sum(1 for i in flagged if not inside[i])
    return float(wake), int(unsettled)
