#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sine.py  short converter sine on transistors and on the model
# ---------------------------------------------------------------------------
"""Command of the sine bench. It works at the corner that signoff gives it
in SIGNOFF_DIR and prints its figures as ``name = number`` lines."""

import math
import os
import re
import sys
from pathlib import Path

import codefit
import linearity
import model
import residue
import spectrum

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

SAMPLES = 16
CYCLES = 7
BACKOFF_DB = 1.0

# The fitted tone must hold the applied amplitude within this share.
GAIN_TOLERANCE = 0.02


class SineError(Exception):
    pass


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def set_parameters(deck, values):
    """The deck with each named .param line set to its value."""
    for name, value in values.items():
        deck, count = re.subn(rf"(?m)^\.param\s+{name}\s*=.*$", f".param   {name} = {value}", deck)
        if count != 1:
            raise SineError(f"adc_sine: no single .param {name}")
    return deck


def tone_amplitude(samples, cycles):
    """Peak amplitude of the tone of a coherent record."""
    count = len(samples)
    mean = sum(samples) / count
    return 2 * math.sqrt(spectrum.bin_power([value - mean for value in samples], cycles)) / count


def fine_record(codes, residues):
    """Code plus residue of each sample, in LSB."""
    try:
        return [residue.fine_value(code, value) for code, value in zip(codes, residues)]
    except residue.ResidueError as problem:
        raise SineError(str(problem)) from None


def transistor_figures(text, amplitude):
    """(codes, residues, fine record, held samples) of the transistor log,
    checked against the applied amplitude."""
    try:
        levels = codefit.parse_levels(text, SAMPLES)
        residues = residue.parse_residues(text, SAMPLES)
        held = spectrum.parse_held(text, SAMPLES)
        lsb_mv = model.figures(text, ["lsb_mv"], "adc_sine")["lsb_mv"]
    except (codefit.FitError, residue.ResidueError, spectrum.SpectrumError, model.ModelError) as problem:
        raise SineError(f"adc_sine: {problem}") from None

    codes = [code for _, code in levels]
    fine = fine_record(codes, residues)
    for name, measured in (("code plus residue", tone_amplitude(fine, CYCLES) * lsb_mv * 1e-3),
                           ("held sample", tone_amplitude(held, CYCLES))):
        if not abs(measured / amplitude - 1) < GAIN_TOLERANCE:
            raise SineError(f"adc_sine: the {name} tone is {measured:.4f} V, {amplitude:.4f} V applied")
    return codes, residues, fine, held


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def bench(settings):
    folder = Path(settings["dir"])
    netlist = Path(settings["netlist"]).read_text()
    for stale in ("sine_codes.txt", "model_params.svh", "model.vvp"):
        (folder / stale).unlink(missing_ok=True)

    units = model.cdac_units(netlist)
    ports = model.read_subcircuits(netlist)["cdac_half"][0]
    sigma = model.matching_constant(Path(settings["header"]).read_text()) / math.sqrt(units[2][0] * units[2][1])

    # The amplitude follows the measured range, so the top plate runs first.
    cdac = model.top_plate(settings, folder, ports, units)
    fullscale = model.full_scale(settings, cdac)
    amplitude = fullscale / 2 * 10 ** (-BACKOFF_DB / 20)

    deck = set_parameters(model.bench_deck("benches/adc_sine.sp", settings, folder),
                          {"samples": SAMPLES, "cycles": CYCLES, "amplitude": f"{amplitude:.6f}"})
    sine_run = model.Run(folder, "adc_sine", deck)
    try:
        vtc = model.comparator(settings, folder)
        table = model.sampler_resistance(settings, folder)
        hold = model.hold_gain(settings, folder)
        (folder / "model_params.svh").write_text(
            model.parameter_file(settings, units, cdac, table, vtc, 0.0, sigma, hold))
        model.build(model.MODEL_SOURCES, folder / "model.vvp", [folder])

        # Frame 0 starts from reset on both sides and is dropped.
        output, unresolved = model.run_model(folder, ["+mode=sine", f"+samples={SAMPLES}", f"+cycles={CYCLES}",
                                                      f"+amplitude={amplitude:.9f}", "+first=1", "+noiseless",
                                                      "+codes=sine_codes.txt"], SAMPLES + 1)
        model_codes = model.read_record(folder / "sine_codes.txt", SAMPLES)
        model_residues = residue.parse_residues(output, SAMPLES)
    except BaseException:
        sine_run.stop()
        raise
    codes, residues, fine, held = transistor_figures(sine_run.finish(), amplitude)
    model_fine = fine_record(model_codes, model_residues)
    try:
        sndr = spectrum.sndr(codes, CYCLES)
        model_sndr = spectrum.sndr(model_codes, CYCLES)
        figures = [
            ("amplitude_v", amplitude, ".4f"),
            ("held_hd3_dbc", spectrum.harmonic(held, CYCLES, 3), ".2f"),
            ("hd3_dbc", spectrum.harmonic(fine, CYCLES, 3), ".2f"),
            ("hd5_dbc", spectrum.harmonic(fine, CYCLES, 5), ".2f"),
            ("sndr_db", sndr, ".2f"),
            ("model_hd3_dbc", spectrum.harmonic(model_fine, CYCLES, 3), ".2f"),
            ("model_sndr_db", model_sndr, ".2f"),
            ("sndr_gap_db", abs(model_sndr - sndr), ".2f"),
            ("model_unresolved", unresolved, "d"),
        ]
    except spectrum.SpectrumError as problem:
        raise SineError(str(problem)) from None

    print("sample  transistors  residue    model  residue")
    for index, row in enumerate(zip(codes, residues, model_codes, model_residues), start=1):
        print(f"sample {index:<3d}  {row[0]:9d}  {row[1]:+7.3f}  {row[2]:7d}  {row[3]:+7.3f}")
    return figures


def main():
    try:
        settings = model.corner_settings(os.environ)
        results = bench(settings)
    except (SineError, model.ModelError, residue.ResidueError, linearity.LinearityError, OSError) as problem:
        print(f"sine: {problem}", file=sys.stderr)
        return 1
    for name, value, form in results:
        print(f"{name} = {value:{form}}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
