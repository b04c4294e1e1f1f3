"""Spectral figures of coherent records."""

import numpy as np


class RecordError(ValueError):
    """A record that cannot give a figure."""


def _check_record(samples, least=16):
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1 or record.size < least:
        raise RecordError(f"record of {record.size} samples, need at least {least}")
    if not np.all(np.isfinite(record)):
        raise RecordError("record holds non-finite samples")
    return record


def power_spectrum(samples):
    """One-sided power of each bin of a coherent record, mean removed, no window."""
    record = _check_record(samples)
    record = record - record.mean()
    spectrum = np.fft.rfft(record) / record.size
    power = np.abs(spectrum) ** 2
    power[1:] *= 2.0
    if record.size % 2 == 0:
        power[-1] /= 2.0
    return power


def signal_bin(power):
    """Bin of the largest tone above DC."""
    if power.size < 3:
        raise RecordError("spectrum too short")
    return int(np.argmax(power[1:]) + 1)


def sfdr_db(samples, cycles=None):
    """Spurious-free dynamic range of a coherent single-tone record, in dB."""
    power = power_spectrum(samples)
    tone = cycles if cycles is not None else signal_bin(power)
    if not 0 < tone < power.size:
        raise RecordError(f"tone bin {tone} outside the spectrum")
    if cycles is not None and tone != signal_bin(power):
        raise RecordError(f"largest tone is not at bin {tone}")
    spurs = np.delete(power, [0, tone])
    worst = spurs.max()
    if worst <= 0:
        raise RecordError("spectrum has no spur above zero")
    return float(10 * np.log10(power[tone] / worst))


def sndr_db(samples, cycles=None):
    """Signal to noise and distortion ratio of a coherent single-tone record, in dB."""
    power = power_spectrum(samples)
    tone = cycles if cycles is not None else signal_bin(power)
    if not 0 < tone < power.size:
        raise RecordError(f"tone bin {tone} outside the spectrum")
    rest = power[1:].sum() - power[tone]
    if rest <= 0:
        raise RecordError("record holds no noise or distortion")
    return float(10 * np.log10(power[tone] / rest))
