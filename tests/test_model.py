"""Stage model: gain calibration, SNDR and agreement with transistors."""

from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from newdip.levels import STAGE_LSB
from newdip.model import (CALIBRATION, StageParameters, convert, dither_code, estimate_gain,
                          lfsr_signs, measure_sndr, sine)

IDEAL_SNDR_DB = 6.02 * 10 + 1.76
RECORD = Path(__file__).parent / "cases" / "stage_residues_typ.txt"
AGREEMENT_MV = 3.0


def read_record(path=RECORD):
    """Parameters and conversions of a recorded transistor run."""
    parameters, rows = {}, []
    for line in path.read_text().splitlines():
        if line.startswith("# parameter "):
            _, _, name, value = line.split()
            parameters[name] = float(value)
        elif line and not line.startswith("#"):
            rows.append([float(field) for field in line.split()])
    table = np.array(rows)
    model = StageParameters(static_gain=parameters["static_gain"],
                            settling_tau_s=parameters["settling_tau_s"],
                            output_offset_v=parameters["output_offset_v"])
    return model, table


def model_rms_mv(parameters, table):
    vin, sign, residue = table[:, 0], table[:, 1].astype(int), table[:, 4]
    model = convert(vin, parameters, signs=sign)
    return float(np.sqrt(np.mean((model.residue - residue) ** 2)) * 1e3), model


# DR5: gain estimate of an ideal stage

@pytest.mark.parametrize("dbfs", [0.0, -0.5])
def test_ideal_gain_estimate(dbfs):
    amplitude = 0.5 * 10 ** (dbfs / 20)
    result = measure_sndr(StageParameters(), amplitude=amplitude)
    print(f"{dbfs} dBFS: G_est {result.gain_estimate:.5f}, SNDR {result.sndr_db:.2f} dB")
    assert abs(result.gain_estimate / 8.0 - 1.0) < 0.002
    assert abs(result.sndr_db - (IDEAL_SNDR_DB + dbfs)) < 0.4


def test_end_codes_bias_the_estimate():
    # Check that codes 0 and 31, where the dither turns inward, would bias the estimate
    conversions = convert(sine(CALIBRATION), StageParameters())
    step = conversions.code_new - conversions.code
    biased = -np.sum(conversions.backend * step) / (STAGE_LSB * np.sum(step * step))
    assert abs(estimate_gain(conversions) / 8.0 - 1.0) < 0.002
    assert abs(biased / 8.0 - 1.0) > 0.01


# DR13: SNDR with the estimated and with the true gain

def test_estimated_and_true_gain_agree():
    parameters = StageParameters(static_gain=7.99, settling_tau_s=3.6e-9,
                                 sampling_noise_v=140e-6, amplifier_noise_v=230e-6,
                                 harmonics=((2, 1e-5), (3, -2e-5)))
    result = measure_sndr(parameters)
    print(f"SNDR {result.sndr_db:.2f} dB estimated, {result.sndr_true_gain_db:.2f} dB true, "
          f"gain error {result.gain_error_pct:+.3f}%")
    assert abs(result.gain_error_pct) < 0.2
    assert abs(result.sndr_db - result.sndr_true_gain_db) < 0.2


def test_wrong_gain_costs_sndr():
    # Check that an uncalibrated gain 1% off costs SNDR, which the estimate wins back
    parameters = StageParameters(static_gain=7.92)
    record = convert(sine(4096, phase=0.1), parameters)
    from newdip.model import reconstruct
    from newdip.spectrum import sndr_db
    assert sndr_db(reconstruct(record, 8.0), cycles=2007) < measure_sndr(parameters).sndr_db - 1.0


# Dither

def test_dither_turns_inward_at_the_ends():
    code = np.array([0, 0, 31, 31, 15, 15])
    sign = np.array([-1, 1, 1, -1, 1, -1])
    assert list(dither_code(code, sign)) == [1, 1, 30, 30, 16, 14]
    assert list(dither_code(code, sign, enabled=False)) == list(code)


def test_lfsr_starts_one_step_past_the_seed_and_repeats():
    signs = lfsr_signs(32767 + 20)
    assert signs[0] == (1 if 0x4A5B >> 13 & 1 else -1)
    assert list(signs[:20]) == list(signs[32767:])


# Agreement with a recorded transistor run

def test_record_matches_the_model():
    parameters, table = read_record()
    rms, model = model_rms_mv(parameters, table)
    assert list(model.code) == list(table[:, 2].astype(int))
    assert rms <= AGREEMENT_MV


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_model_misses_with_its_gain_off_by_two(factor):
    parameters, table = read_record()
    wrong = replace(parameters, static_gain=factor * parameters.static_gain)
    rms, _ = model_rms_mv(wrong, table)
    assert rms > AGREEMENT_MV
