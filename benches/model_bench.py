#!/usr/bin/env python3
"""Stage model bench."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from newdip import fixtures  # noqa: E402
from newdip.model import AMPLIFY_S, FULL_SCALE_V, StageParameters, measure_sndr  # noqa: E402
from newdip.records import RecordError  # noqa: E402
from newdip.spectrum import power_spectrum  # noqa: E402
from newdip.simulate import (SimulationError, deck_head, signoff_inputs,  # noqa: E402
                             write_spiceinit)


def fixture_parameters(folder, header, netlist, vdd, costs):
    """Simulate the fixtures at the corner and return the model's parameters."""

    def head(title):
        return deck_head(title, header, netlist)

    # Amplify forced codes on the real CDAC and switches
    print("model: amplifier fixture (forced codes, extracted switch)", flush=True)
    amplifier, costs["amplifier"] = fixtures.run_amplifier(folder, head("Newdip amplifier fixture"))
    tau = amplifier["tau_s"]
    static_gain = amplifier["gain_50ns"] / (1.0 - np.exp(-AMPLIFY_S / tau))
    print(f"amplifier_gain_50ns = {amplifier['gain_50ns']:.5f}")
    print(f"amplifier_gain_long = {amplifier['long_gain']:.5f}")
    print(f"amplifier_static_gain = {static_gain:.5f}")
    print(f"amplifier_tau_ns = {tau * 1e9:.3f}")
    print(f"amplifier_offset_mv = {amplifier['output_offset_v'] * 1e3:.4f}")
    print(f"amplifier_fit_rms_mv = {amplifier['fit_rms_v'] * 1e3:.4f}")
    print(f"attenuation = {amplifier['attenuation']:.4f}")

    # Take the held spectrum of the extracted switch
    print("model: sampler fixture (held spectrum, extracted switch)", flush=True)
    harmonics, _, boosts, costs["sampler"] = fixtures.run_sampler(folder, head("Newdip sampler fixture"))
    for order, amplitude in harmonics:
        level = 20 * np.log10(max(abs(amplitude), 1e-12))
        print(f"hd{order}_db = {level:.2f}")
    for name, volts in boosts.items():
        print(f"{name} = {volts:.4f}")

    # Estimate kT/C from .noise of the switch in track
    print("model: sampler noise fixture (.noise in track)", flush=True)
    sampling_noise, charge_gain, costs["sampler_noise"] = fixtures.run_sampler_noise(
        folder, head("Newdip sampler noise fixture"), boosts)
    print(f"sampler_charge_gain = {charge_gain:.4f}")
    print(f"sampling_noise_uv = {sampling_noise * 1e6:.2f}")

    # Estimate the amplifier's noise from .noise in amplification
    print("model: amplifier noise fixture (.noise in amplification)", flush=True)
    amplifier_noise, output_noise, output_cm, costs["amplifier_noise"] = fixtures.run_amplifier_noise(
        folder, head("Newdip amplifier noise fixture"), amplifier["gain_50ns"])
    print(f"amplifier_output_cm_v = {output_cm:.4f}")
    print(f"amplifier_output_noise_uv = {output_noise * 1e6:.2f}")
    print(f"amplifier_noise_uv = {amplifier_noise * 1e6:.2f}")

    # Find the comparator's offset without mismatch
    print("model: comparator fixture (ramps, nominal)", flush=True)
    comparator_offset, costs["comparator"] = fixtures.run_comparator(
        folder, head("Newdip comparator fixture"), vdd)
    stage_offset = comparator_offset / amplifier["attenuation"]
    print(f"comparator_offset_mv = {comparator_offset * 1e3:.4f}")
    print(f"comparator_stage_offset_mv = {stage_offset * 1e3:.4f}")

    return StageParameters(
        harmonics=harmonics,
        sampling_noise_v=sampling_noise,
        comparator_offset_v=stage_offset,
        static_gain=static_gain,
        settling_tau_s=tau,
        output_offset_v=amplifier["output_offset_v"],
        amplifier_noise_v=amplifier_noise,
    )


SAMPLE_RATE_MHZ = 10.0


def plot_spectrum(path, output, sndr):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    power = power_spectrum(output)
    full_scale = FULL_SCALE_V ** 2 / 2
    frequency_mhz = np.arange(power.size) * SAMPLE_RATE_MHZ / output.size
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(frequency_mhz[1:], 10 * np.log10(power[1:] / full_scale + 1e-30), linewidth=0.6)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"model output after calibration, SNDR {sndr:.2f} dB", fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main():
    try:
        header, netlist, folder = signoff_inputs()
        vdd = float(os.environ["SIGNOFF_VDD"])
        print(f"model: corner {os.environ.get('SIGNOFF_CORNER', '?')}, folder {folder}", flush=True)
        write_spiceinit(folder)
        costs = {}
        parameters = fixture_parameters(folder, header, netlist, vdd, costs)
    except (SimulationError, RecordError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Calibrate and convert the tone
    print("model: 2^17 calibration conversions and a 4096-sample record", flush=True)
    result = measure_sndr(parameters)
    print(f"settled_gain = {result.true_gain:.5f}")
    print(f"gain_estimate = {result.gain_estimate:.5f}")
    print(f"gain_estimate_error_pct = {result.gain_error_pct:.4f}")
    print(f"sndr_true_gain_db = {result.sndr_true_gain_db:.2f}")
    print(f"sndr_db = {result.sndr_db:.2f}")
    plot_spectrum(folder / "model_spectrum.png", result.output, result.sndr_db)

    # Report what each fixture cost
    for name, seconds in costs.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_fixtures_s = {sum(costs.values()):.1f}")
    if not np.isfinite(result.sndr_db):
        print("error: sndr_db is not a number", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
