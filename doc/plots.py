#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py  datasheet plots from recorded signoff runs
# ---------------------------------------------------------------------------
"""Usage: plots.py [--plot NAME]... [--out DIR] [--codes FILE] [RUN]...

RUN is a signoff output folder (build/signoff/thole_sar of signoff run, or
build/signoff/thole_sar.sim.BENCH of signoff sim). Without one, the newest
folder under build/signoff that holds the bench is used.
"""

import argparse
import datetime
import glob
import math
import os
import re
import statistics
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import codefit   # noqa: E402
import linearity  # noqa: E402
import spectrum  # noqa: E402

CONFIG         = os.path.join(ROOT, "signoff", "thole_sar.toml")
BUILD          = os.path.join(ROOT, "build", "signoff")
DC_CORNERS     = ("tt", "ss_cold", "ff_hot")
DC_LEVELS      = 8
NEAR_ZERO_MV   = 2.5
FULL_CODE      = 1023
MIN_CODES      = 64
OFFSET_SAMPLES = 30
SAMPLE_RATE    = 200e3
SIZE_INCH      = (6.4, 4.0)
DPI            = 100

POINT_LINE = re.compile(r"^point\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
SUBCKT     = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
BLOCK_NOTE = re.compile(r"^\*\s+(\w+)(,[^\n]*)?$", re.MULTILINE)
OWN_SKIP   = ("sky130_fd_sc_",)
SINE_CODES = "sine_codes.txt"


class PlotError(Exception):
    pass


# ===========================================================================
# Run logs
# ===========================================================================

def read_text(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read()
    except OSError as problem:
        raise PlotError(f"cannot read {path}: {problem.strerror}") from None


def figure(text, name):
    """The one value printed as NAME = NUMBER."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise PlotError(f"{name} is printed {len(found)} times, once expected")
    try:
        value = float(found[0])
    except ValueError:
        raise PlotError(f"{name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{name} is not finite")
    return value


def parse_points(text):
    """(vin_mv, delay_p_ns, delay_n_ns, valid_ns, outp) of vtc_curve, by input."""
    points = []
    for line in text.splitlines():
        if not re.match(r"^point\s", line):
            continue
        match = POINT_LINE.match(line)
        if not match:
            raise PlotError(f"unparsed point line: {line!r}")
        try:
            vin, delay_p, delay_n, valid = (float(match.group(index)) for index in range(1, 5))
            outp = int(match.group(5))
        except ValueError:
            raise PlotError(f"unparsed point line: {line!r}") from None
        if not all(math.isfinite(value) for value in (vin, delay_p, delay_n, valid)):
            raise PlotError(f"point is not finite: {line!r}")
        if min(delay_p, delay_n, valid) <= 0 or outp not in (0, 1):
            raise PlotError(f"point out of range: {line!r}")
        points.append((vin, delay_p, delay_n, valid, outp))

    expected = figure(text, "points")
    if len(points) != expected:
        raise PlotError(f"{len(points)} point lines found, {expected:g} expected")
    if len({point[0] for point in points}) != len(points):
        raise PlotError("an input is given twice")
    if not any(point[0] < 0 for point in points) or not any(point[0] > 0 for point in points):
        raise PlotError("the points do not cover both signs of input")
    return sorted(points)


def parse_codes(text):
    """Codes of the model's sine record, INDEX CODE lines as linearity reads them."""
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if len(lines) < MIN_CODES:
        raise PlotError(f"{len(lines)} codes found, at least {MIN_CODES} expected")
    try:
        return linearity.parse_codes("\n".join(lines), len(lines))
    except linearity.LinearityError as problem:
        raise PlotError(f"sine codes: {problem}") from None


def spectrum_dbfs(codes):
    """Power of bins 1 to N/2 against a full-scale sine, in dB."""
    count = len(codes)
    mean = sum(codes) / count
    centred = [code - mean for code in codes]
    full_scale = (count * (FULL_CODE + 1) / 4) ** 2
    floor = full_scale * 1e-20
    return [10 * math.log10(max(spectrum.bin_power(centred, index), floor) / full_scale)
            for index in range(1, count // 2 + 1)]


def offset_samples(bench_folder, corner):
    """(seed, vos_mv) of every mismatch sample of one corner, by seed."""
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    found = []
    try:
        names = os.listdir(bench_folder)
    except OSError:
        raise PlotError(f"{bench_folder} is missing") from None
    for name in names:
        match = pattern.fullmatch(name)
        if match:
            log = os.path.join(bench_folder, name, "run.log")
            found.append((int(match.group(1)), figure(read_text(log), "vos_mv")))
    if len(found) < 2:
        raise PlotError(f"{bench_folder} holds {len(found)} samples at {corner}, at least 2 expected")
    return sorted(found)


def sample_sigma(values):
    """Sigma about the mean, as the offset rows take it."""
    return statistics.stdev(values)


# ===========================================================================
# Where a figure comes from
# ===========================================================================

def netlist_source(text):
    """Describes the blocks of a run's cells.spice, extracted or schematic."""
    defined = set(SUBCKT.findall(text))
    extracted, schematic = [], []
    for match in BLOCK_NOTE.finditer(text):
        name, note = match.group(1), match.group(2) or ""
        if name not in defined or name.startswith(OWN_SKIP):
            continue
        (extracted if "extracted" in note else schematic).append(name)
    if not extracted and not schematic:
        raise PlotError("the run's netlist names none of its blocks")
    parts = []
    if extracted:
        parts.append("extracted " + ", ".join(extracted))
    if schematic:
        parts.append("schematic " + ", ".join(schematic))
    return ", ".join(parts)


def describe_run(run, bench, corners):
    """Command, bench, corners, date and netlist of one recorded run."""
    folder = os.path.join(run, "spec", bench, corners[0])
    log = os.path.join(folder, "run.log")
    if not os.path.isfile(log):
        raise PlotError(f"{log} is missing")
    command = "signoff sim" if ".sim." in os.path.basename(os.path.normpath(run)) else "signoff run"
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(log), datetime.timezone.utc)
    source = netlist_source(read_text(os.path.join(folder, "cells.spice")))
    return f"{command} {bench} at {', '.join(corners)}, {stamp:%Y-%m-%d}\n{source}"


def find_run(bench, runs, build, holds):
    """First given run folder whose spec/BENCH passes holds(), else the newest found."""
    if runs:
        for run in runs:
            folder = os.path.join(run, "spec", bench)
            if os.path.isdir(folder) and holds(folder):
                return run
        raise PlotError(f"no run of {bench} in {', '.join(runs)}")
    found = []
    for run in sorted(glob.glob(os.path.join(build, "*"))):
        folder = os.path.join(run, "spec", bench)
        if os.path.isdir(folder) and holds(folder):
            found.append((os.path.getmtime(folder), run))
    if not found:
        raise PlotError(f"no run of {bench} under {build}")
    return max(found)[1]


def model_bench_listed(config):
    try:
        with open(config, "rb") as handle:
            benches = tomllib.load(handle).get("bench", [])
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise PlotError(f"cannot read {config}: {problem}") from None
    return any(entry.get("name") == "model" for entry in benches)


def codes_file(folder):
    path = os.path.join(folder, SINE_CODES)
    if not os.path.isfile(path):
        raise PlotError(f"{folder} holds no {SINE_CODES}")
    return path


# ===========================================================================
# Drawing
# ===========================================================================

def pyplot():
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise PlotError("matplotlib is missing for this Python (pip install matplotlib)") from None
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7,
                         "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(plt, fig, out, name, *caption):
    fig.suptitle("\n".join(caption), fontsize=8)
    fig.tight_layout()
    path = os.path.join(out, name)
    try:
        fig.savefig(path, dpi=DPI)
    except OSError as problem:
        raise PlotError(f"cannot write {path}: {problem.strerror}") from None
    finally:
        plt.close(fig)
    return path


def plot_vtc(args):
    run = find_run("vtc_curve", args.runs, args.build,
                   lambda folder: os.path.isfile(os.path.join(folder, "tt", "run.log")))
    where = describe_run(run, "vtc_curve", ["tt"])
    text = read_text(os.path.join(run, "spec", "vtc_curve", "tt", "run.log"))
    points = parse_points(text)
    gain = figure(text, "gain_ps_per_mv")

    vin = [point[0] for point in points]
    near = [point for point in points if abs(point[0]) <= NEAR_ZERO_MV]
    plt = pyplot()
    fig, (left, right) = plt.subplots(1, 2, figsize=SIZE_INCH, gridspec_kw={"width_ratios": [3, 2]})
    left.plot(vin, [point[1] for point in points], "o-", ms=3, label="channel P, clock to X at VDD/2")
    left.plot(vin, [point[2] for point in points], "s-", ms=3, label="channel N, clock to X at VDD/2")
    left.plot(vin, [point[3] for point in points], "^-", ms=3, label="clock to VALID")
    left.set_ylabel("delay (ns)")
    left.set_xlabel("differential input (mV)")
    left.legend(loc="upper left")
    right.plot([point[0] for point in near], [1e3 * (point[2] - point[1]) for point in near],
               "o-", ms=3, color="C3")
    right.axhline(0, color="k", lw=0.6)
    right.set_ylabel("channel N minus channel P (ps)")
    right.set_xlabel("differential input (mV)")
    path = save(plt, fig, args.out, "vtc_curve.png",
                f"VTC delays against input, {gain:.0f} ps/mV at +/-1 mV",
                where)
    return f"wrote {path} from {run}"


def plot_dc(args):
    run = find_run("adc_dc", args.runs, args.build,
                   lambda folder: os.path.isfile(os.path.join(folder, "tt", "run.log")))
    corners = [corner for corner in DC_CORNERS
               if os.path.isfile(os.path.join(run, "spec", "adc_dc", corner, "run.log"))]
    where = describe_run(run, "adc_dc", corners)

    plt = pyplot()
    fig, (upper, lower) = plt.subplots(2, 1, figsize=SIZE_INCH, sharex=True,
                                       gridspec_kw={"height_ratios": [3, 2]})
    for number, corner in enumerate(corners):
        log = os.path.join(run, "spec", "adc_dc", corner, "run.log")
        try:
            points = codefit.parse_levels(read_text(log), DC_LEVELS)
            gain, offset = codefit.fit_line(points)
        except codefit.FitError as problem:
            raise PlotError(f"{log}: {problem}") from None
        points.sort()
        vin = [point[0] for point in points]
        residual = [code - (gain * level + offset) for level, code in points]
        error = max(abs(value) for value in residual)
        upper.plot(vin, [point[1] for point in points], "o", ms=4, color=f"C{number}",
                   label=f"{corner}, {1024 / gain:.4f} V range")
        upper.plot(vin, [gain * level + offset for level in vin], "-", lw=0.8, color=f"C{number}")
        lower.plot(vin, residual, "o-", ms=3, color=f"C{number}", label=f"{corner}, {error:.2f} LSB")
    upper.set_ylabel("code")
    upper.legend(loc="upper left")
    lower.set_ylabel("code error (LSB)")
    lower.set_xlabel("differential input (V)")
    lower.legend(loc="lower right", ncol=len(corners))
    path = save(plt, fig, args.out, "dc_transfer.png",
                "DC transfer of eight levels and code error after the least-squares line",
                where)
    return f"wrote {path} from {run} ({', '.join(corners)})"


def plot_offset(args):
    corner = "tt"

    def holds(folder):
        return any(re.fullmatch(rf"{corner}_sample_\d+", name) for name in os.listdir(folder))

    run = find_run("offset", args.runs, args.build, holds)
    samples = offset_samples(os.path.join(run, "spec", "offset"), corner)
    if len(samples) < OFFSET_SAMPLES:
        raise PlotError(f"{run} holds {len(samples)} samples at {corner}, "
                        f"the offset rows take {OFFSET_SAMPLES}")
    where = describe_run(run, "offset", [corner])
    nominal = figure(read_text(os.path.join(run, "spec", "offset", corner, "run.log")), "vos_mv")
    values = [value for _, value in samples]
    mean, sigma = statistics.fmean(values), sample_sigma(values)

    plt = pyplot()
    fig, axes = plt.subplots(figsize=SIZE_INCH)
    index = range(1, len(values) + 1)
    axes.plot(index, values, "o", ms=4, label="mismatch sample")
    axes.axhline(mean, color="C1", lw=1, label=f"mean {mean:.3f} mV")
    for bound in (mean - sigma, mean + sigma):
        axes.axhline(bound, color="C1", lw=0.8, ls="--")
    axes.axhline(nominal, color="C2", lw=1, ls=":", label=f"no mismatch {nominal:.3f} mV")
    axes.set_xlabel("sample, in seed order")
    axes.xaxis.get_major_locator().set_params(integer=True)
    axes.set_ylabel("input offset (mV)")
    axes.legend(loc="upper right")
    path = save(plt, fig, args.out, "offset_samples.png",
                f"Comparator offset over {len(values)} mismatch samples, sigma {sigma:.3f} mV (dashed)",
                where)
    return f"wrote {path} from {run}"


def plot_model(args):
    if not model_bench_listed(args.config) and not args.codes:
        return f"model spectrum not drawn: {os.path.relpath(args.config, ROOT)} has no model bench yet"

    if args.codes:
        path, where, log = args.codes, f"codes of {args.codes}", None
    else:
        run = find_run("model", args.runs, args.build,
                       lambda folder: os.path.isdir(os.path.join(folder, "tt")))
        folder = os.path.join(run, "spec", "model", "tt")
        path = codes_file(folder)
        log = os.path.join(folder, "command.log")
        command = "signoff sim" if ".sim." in os.path.basename(os.path.normpath(run)) else "signoff run"
        stamp = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
        where = f"{command} model at tt, {stamp:%Y-%m-%d}"
    codes = parse_codes(read_text(path))
    levels = spectrum_dbfs(codes)
    title = f"Model output spectrum, {len(codes)} codes"
    if log:
        title += f", SNDR {figure(read_text(log), 'sndr_db'):.1f} dB"

    plt = pyplot()
    fig, axes = plt.subplots(figsize=SIZE_INCH)
    frequency = [SAMPLE_RATE * index / len(codes) / 1e3 for index in range(1, len(levels) + 1)]
    axes.plot(frequency, levels, lw=0.7)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(max(min(levels), -160) - 5, 5)
    saved = save(plt, fig, args.out, "model_spectrum.png", title, f"{where}\nreal-number model")
    return f"wrote {saved} from {path}"


MAKERS = {"vtc": plot_vtc, "dc": plot_dc, "offset": plot_offset, "model": plot_model}


def main(argv):
    parser = argparse.ArgumentParser(prog="plots.py")
    parser.add_argument("runs", nargs="*", help="signoff output folders, searched in order")
    parser.add_argument("--plot", action="append", choices=sorted(MAKERS), help="default: all")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    parser.add_argument("--build", default=BUILD)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--codes", help="the model's sine codes, in place of a model run")
    args = parser.parse_args(argv)

    failed = 0
    for name in args.plot or list(MAKERS):
        try:
            print(f"plots: {MAKERS[name](args)}")
        except PlotError as problem:
            print(f"plots: {name}: {problem}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
