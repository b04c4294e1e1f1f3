"""Sampler held-output figures."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from newdip.spectrum import RecordError, power_spectrum, sfdr_db  # noqa: E402

SAMPLES = 17
CYCLES = 8
INPUT_AMPLITUDE_MV = 500.0


def read_held(path):
    """Held top-plate differences, one a line, from the last column of a wrdata file."""
    if not os.path.isfile(path):
        raise RecordError(f"{path} is missing")
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                values.append(float(fields[-1]))
            except ValueError:
                raise RecordError(f"{path} line {number} is not a number: {line.strip()!r}")
    record = np.array(values)
    if record.size != SAMPLES:
        raise RecordError(f"{path} holds {record.size} samples, expected {SAMPLES}")
    if not np.all(np.isfinite(record)) or np.max(np.abs(record)) > 1.0:
        raise RecordError(f"{path} holds samples outside +-1 V")
    return record


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    # Read the held samples
    path = os.path.join(folder, "held.txt")
    print(f"reading {path}")
    try:
        held = read_held(path)

        # Compute the spectrum figures
        sfdr = sfdr_db(held, cycles=CYCLES)
        amplitude_mv = float(np.sqrt(2 * power_spectrum(held)[CYCLES])) * 1e3
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Report the figures
    print(f"sfdr_db = {sfdr:.2f}")
    print(f"held_amplitude_mv = {amplitude_mv:.2f}")
    print(f"attenuation = {amplitude_mv / INPUT_AMPLITUDE_MV:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
