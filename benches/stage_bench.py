#!/usr/bin/env python3
"""Stage bench: the 64-level transistor run, the amplifier fixture and the model."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import stage_post  # noqa: E402
from newdip import fixtures  # noqa: E402
from newdip.levels import SETTLING  # noqa: E402
from newdip.model import AMPLIFY_S, StageParameters, convert, lfsr_signs  # noqa: E402
from newdip.records import RecordError  # noqa: E402
from newdip.simulate import (ROOT, SimulationError, deck_head, inline_includes,  # noqa: E402
                             run_ngspice, signoff_inputs, write_spiceinit)


def stage_deck(header, netlist):
    """The stage bench's deck with the corner's header and cells in front."""
    title, body = (ROOT / "benches/stage.sp").read_text().split("\n", 1)
    return deck_head(title, header, netlist) + inline_includes(body)


def agreement(conversions, parameters):
    """Model residues at the transistor run's inputs and dither signs, against its residues."""
    vin = np.array([c.vin for c in conversions])
    measured = np.array([c.residue for c in conversions])
    codes = np.array([c.code for c in conversions])
    applied = np.array([c.code_new - c.code for c in conversions])

    # Take the dither signs of the run and check them where no flip can hide them
    signs = lfsr_signs(len(SETTLING) + len(conversions))[len(SETTLING):]
    free = (codes > 0) & (codes < 31)
    mismatches = int(np.count_nonzero(signs[free] != applied[free]))
    model = convert(vin, parameters.without_noise(), signs=signs)
    difference = model.residue - measured
    return {
        "rms_v": float(np.sqrt(np.mean(difference ** 2))),
        "worst_v": float(np.max(np.abs(difference))),
        "code_differences": int(np.count_nonzero(model.code != codes)),
        "dither_mismatches": mismatches,
        "difference": difference,
        "model": model,
    }


def main():
    try:
        header, netlist, folder = signoff_inputs()
        print(f"stage: corner {os.environ.get('SIGNOFF_CORNER', '?')}, folder {folder}", flush=True)
        write_spiceinit(folder)

        # Convert the 64 levels on transistors
        print("stage: 64-level transient with the d_cosim logic", flush=True)
        stage_cpu = run_ngspice(folder, "stage", stage_deck(header, netlist), outputs=("stage_rows.txt",))

        # Print the transistor figures as the post script does
        stage_post.main()
        vdd = float(os.environ["SIGNOFF_VDD"])
        levels, conversions, _ = stage_post.load(folder, vdd)
        measured = conversions[len(SETTLING):]

        # Take the amplifier's gain, offset and settling at this corner
        print("stage: amplifier fixture (forced codes, extracted switch)", flush=True)
        amplifier, amplifier_cpu = fixtures.run_amplifier(
            folder, deck_head("Newdip amplifier fixture", header, netlist))
    except (SimulationError, RecordError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    tau = amplifier["tau_s"]
    parameters = StageParameters(
        static_gain=amplifier["gain_50ns"] / (1.0 - np.exp(-AMPLIFY_S / tau)),
        settling_tau_s=tau,
        output_offset_v=amplifier["output_offset_v"],
    )
    print(f"amplifier_gain_50ns = {amplifier['gain_50ns']:.5f}")
    print(f"amplifier_tau_ns = {tau * 1e9:.3f}")
    print(f"amplifier_offset_mv = {amplifier['output_offset_v'] * 1e3:.4f}")

    # Compare the model's residues with the transistors'
    result = agreement(measured, parameters)
    print("model against transistors, level by level (mV)")
    order = sorted(range(len(measured)), key=lambda i: measured[i].vin)
    for i in order:
        print(f"  vin {measured[i].vin * 1e3:8.2f} code {measured[i].code:2d}/{result['model'].code[i]:2d} "
              f"residue {measured[i].residue * 1e3:+9.3f} model {result['model'].residue[i] * 1e3:+9.3f} "
              f"difference {result['difference'][i] * 1e3:+7.3f}")
    print(f"dither_mismatches = {result['dither_mismatches']}")
    print(f"code_differences = {result['code_differences']}")
    print(f"model_worst_mv = {result['worst_v'] * 1e3:.3f}")
    print(f"model_rms_mv = {result['rms_v'] * 1e3:.3f}")
    print(f"cpu_stage_s = {stage_cpu:.1f}")
    print(f"cpu_amplifier_s = {amplifier_cpu:.1f}")
    if result["dither_mismatches"]:
        print("error: the model's dither signs differ from the transistor run's", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
