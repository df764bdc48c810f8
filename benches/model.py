#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py  block runs, converter model and transistor DC set
# ---------------------------------------------------------------------------
"""Command of the model bench. It works at the corner that signoff gives it
in SIGNOFF_DIR and prints its figures as ``name = number`` lines."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import codefit
import linearity
import residue
import spectrum

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

SINE_SAMPLES = 1024
SINE_CYCLES = 511
BACKOFF_DB = 1.0
RAMP_HITS = 32
RAMP_OVERRANGE = 1.02
DC_LEVELS = 8
CODES = 1024

# A level whose transistor residue lies within this many LSB of a code
# transition is a near tie, which a model error cannot be told from.
TIE_MARGIN = 0.25

FORCED_MV = (-1.0, -0.3, 0.0, 0.3, 1.0)
FREE_MV = (-1.0, -0.3, -0.1, 0.1, 0.3, 1.0)

RON_POINTS = 25
RON_STEP = 0.05
SOURCE_OHM = 100.0

SEEDS = {"SEED_P": 1, "SEED_N": 2, "SEED_COMPARATOR": 3}

UNIT_DEVICE = "sky130_fd_pr__cap_mim_m3_1"
MATCHING_NAME = "sw_mm_cmim"

# Each unit of the drawn CDAC couples about 1.1 fF of plate edge and strip
# to the top plate, 5% of a lone unit at ss_cold.
UNIT_WIRING = 0.10
UNIT_TOLERANCE = 0.02

LINE_PORTS = [f"ctl_h{group}" for group in range(8, 0, -1)] + \
             [f"ctl_l{group}" for group in range(8, 0, -1)] + ["ctl_0"]
FIXED_PORTS = ("vss", "vref", "vdd")

# Trim units 5 to 0, as the controller's trp_mv, and the ports that hold
# them at rest in the AC runs: the rest level low and the bridge free, as
# in a conversion.
TRIM_PORTS = [f"ctl_t{unit}" for unit in range(5, -1, -1)]
TRIM_REST_PORTS = ("ctl_tr", "trk")

MODEL_SOURCES = ["model/model_tb.sv", "model/thole_sar_model.sv", "model/signal_path.sv",
                 "model/top_plate.sv", "model/vtc_comparator.sv", "rtl/sar_ctrl.sv"]
COSIM_SOURCES = ["rtl/sar_ctrl_cosim.sv", "rtl/sar_ctrl.sv"]
TRIM_SOURCES = ["model/trim_tb.sv", *MODEL_SOURCES[1:]]

# The tester's procedure runs on dies whose offsets spread evenly over the
# trim range that the datasheet gives, with the comparator's noise.
TRIM_DIES = 1000
TRIM_RANGE_MV = 5.0
TRIM_COUNT = 64
TRIM_SEED = 5


class ModelError(Exception):
    pass


# ---------------------------------------------------------------------------
# Corner
# ---------------------------------------------------------------------------

def corner_settings(environ):
    settings = {}
    for name in ("DIR", "HEADER", "NETLIST", "CORNER"):
        value = environ.get(f"SIGNOFF_{name}", "")
        if not value:
            raise ModelError(f"SIGNOFF_{name} is not set")
        settings[name.lower()] = value
    for name in ("TEMP", "VREF", "FCLK"):
        try:
            settings[name.lower()] = float(environ[f"SIGNOFF_{name}"])
        except (KeyError, ValueError):
            raise ModelError(f"SIGNOFF_{name} is not a number") from None
    return settings


def matching_constant(header_text):
    """The kit's MIM matching constant in um, read from the model files the
    header includes (models_global.spice of sky130A)."""
    for path in re.findall(r"(?m)^\.include\s+\"?(\S*models_global\.spice)\"?", header_text):
        found = re.search(rf"(?m)^\+?\s*{MATCHING_NAME}\s*=\s*(\S+)", Path(path).read_text(errors="replace"))
        if found:
            return float(found[1])
    raise ModelError(f"the header includes no model file that sets {MATCHING_NAME}")


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def read_subcircuits(text):
    """{name: (ports, [(name, nodes, model, parameters)])}, in lower case."""
    cards = []
    for raw in text.lower().splitlines():
        line = re.sub(r"(\s\$\s|;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)

    subcircuits, inside = {}, None
    for card in cards:
        words = card.split()
        if words[0] == ".subckt":
            if inside:
                raise ModelError(f"netlist: .subckt {words[1]} inside {inside}")
            inside = words[1]
            subcircuits[inside] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            inside = None
        elif inside and words[0][0] == "x":
            plain = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if not plain:
                raise ModelError(f"netlist: instance {words[0]} has no model")
            subcircuits[inside][1].append((words[0], plain[:-1], plain[-1], parameters))
    if inside:
        raise ModelError(f"netlist: .subckt {inside} has no .ends")
    return subcircuits


def leaf_devices(subcircuits, model, nodes, trail):
    """Yields (nodes, model, parameters) of every device below an instance
    whose model is not a subcircuit of the netlist. trail holds the (name,
    parameters) of the instance and those above it, and inner nodes are
    named by their path."""
    name, parameters = trail[-1]
    if model not in subcircuits:
        yield nodes, model, parameters
        return
    if {"m", "mult"} & set(parameters):
        raise ModelError(f"netlist: {name} has a multiplier, which the count does not read")
    ports, instances = subcircuits[model]
    if len(ports) != len(nodes):
        raise ModelError(f"netlist: {model} has {len(ports)} ports, {len(nodes)} given")
    names = dict(zip(ports, nodes))
    for inner_name, inner, inner_model, inner_parameters in instances:
        mapped = [names.get(node, ".".join([*(above for above, _ in trail), node])) for node in inner]
        yield from leaf_devices(subcircuits, inner_model, mapped, trail + [(inner_name, inner_parameters)])


def control_line(transistors, net):
    """The control port that drives a bottom-plate net, found by walking
    back through the inverters whose channels reach it."""
    start, inversions = net, 0
    while net not in LINE_PORTS:
        gates = {gate for drain, gate, source in transistors
                 if net in (drain, source) and gate not in FIXED_PORTS}
        if len(gates) != 1 or inversions == 8:
            raise ModelError(f"netlist: bottom plate {start} has no driver from a control line")
        net = gates.pop()
        inversions += 1

    # The reset state puts every line's bottom plate at the level of its line.
    if inversions % 2:
        raise ModelError(f"netlist: bottom plate {start} is driven inverted from {net}")
    return net


def cdac_units(text):
    """Units of each control line of cdac_half, the fixed units and the
    unit's (w, l), as the netlist connects them. The netlist may be the
    hierarchical schematic or a flat extraction."""
    subcircuits = read_subcircuits(text)
    if "cdac_half" not in subcircuits:
        raise ModelError("netlist: no .subckt cdac_half")
    ports, instances = subcircuits["cdac_half"]
    missing = [port for port in ["top", *LINE_PORTS, *FIXED_PORTS] if port not in ports]
    if missing:
        raise ModelError(f"netlist: cdac_half has no port {missing[0]}")

    devices = []
    for name, nodes, model, parameters in instances:
        devices += leaf_devices(subcircuits, model, nodes, [(name, parameters)])

    # The trim's bridge capacitor has its other plate on a net that carries
    # plates of capacitors away from the top plate, the trim units.
    bridges = {node for nodes, model, _ in devices if model == UNIT_DEVICE and "top" not in nodes[:2]
               for node in nodes[:2] if node not in FIXED_PORTS}

    # Units with no plate on top are dummies.
    on_bottom, sizes, transistors = {}, set(), []
    for nodes, model, parameters in devices:
        if model == UNIT_DEVICE:
            if {"m", "mult"} & set(parameters):
                raise ModelError("netlist: a unit has a multiplier, which the count does not read")
            if nodes[0] == nodes[1] == "top":
                raise ModelError("netlist: a unit has both plates on top")
            if "top" not in nodes[:2]:
                continue
            bottom = nodes[1] if nodes[0] == "top" else nodes[0]
            if bottom in bridges:
                continue
            on_bottom[bottom] = on_bottom.get(bottom, 0) + 1
            sizes.add((parameters.get("w"), parameters.get("l")))
        elif "fet" in model:
            transistors.append((nodes[0], nodes[1], nodes[2]))
    if len(sizes) != 1:
        raise ModelError(f"netlist: the CDAC units differ in size: {sorted(sizes, key=str)}")
    width, length = (float(value) for value in sizes.pop())

    lines, fixed = dict.fromkeys(LINE_PORTS, 0), 0
    for bottom, count in on_bottom.items():
        if bottom in FIXED_PORTS:
            fixed += count
        else:
            lines[control_line(transistors, bottom)] += count
    return [lines[port] for port in LINE_PORTS], fixed, (width, length)


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                        r"no such command|undefined parameter|unable to open|too (few|many) parameters|"
                        r"is not available or has zero length|measure .* failed", re.I)
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class Run:
    def __init__(self, folder, name, text):
        self.name = name
        self.log = folder / f"{name}.log"
        (folder / f"{name}.sp").write_text(text)
        self.handle = open(self.log, "w")
        self.process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                        stdout=self.handle, stderr=subprocess.STDOUT)

    def finish(self):
        code = self.process.wait()
        self.handle.close()
        return check_log(self.name, self.log.read_text(errors="replace"), code)

    def stop(self):
        self.process.kill()
        self.process.wait()
        self.handle.close()


def check_log(name, text, code=0):
    problems = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if problems:
        raise ModelError(f"{name}: ngspice: {problems[0]}")
    if code != 0:
        raise ModelError(f"{name}: ngspice exited with {code}")
    return text


def simulate(folder, name, text):
    return Run(folder, name, text).finish()


def figures(text, names, source):
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match[1] not in names:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise ModelError(f"{source}: unparsed line {line.strip()!r}") from None
        if match[1] in found or not math.isfinite(value):
            raise ModelError(f"{source}: {match[1]} is given twice or is not finite")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{source}: no {missing[0]} printed")
    return found


def rows(text, prefix, count, source):
    """The numbers of each 'PREFIX INDEX NUMBER ...' line, by index 0 to count-1."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != prefix:
            continue
        try:
            index, values = int(words[1]), [float(word) for word in words[2:]]
        except (IndexError, ValueError):
            raise ModelError(f"{source}: unparsed line {line.strip()!r}") from None
        if index in found or not values or not all(map(math.isfinite, values)):
            raise ModelError(f"{source}: unparsed line {line.strip()!r}")
        found[index] = values
    if sorted(found) != list(range(count)):
        raise ModelError(f"{source}: {len(found)} {prefix} lines, {count} expected")
    return [found[index] for index in range(count)]


def assemble(path, settings):
    """A project bench with the corner's header and netlist, its project
    includes read in and the co-simulated controller taken from the run
    folder."""

    def body(source):
        lines = []
        for line in source.read_text().splitlines():
            match = re.match(r"(?i)\.include\s+(\$ROOT/\S+)", line.strip())
            if match:
                lines += body(Path(match[1].replace("$ROOT", str(ROOT))))
                continue
            line = line.replace("$ROOT/build/sar_ctrl.vvp", "./sar_ctrl.vvp")
            lines.append(line.replace("$ROOT", str(ROOT)))
        return lines

    text = body(ROOT / path)
    return "\n".join([text[0], f".include {settings['header']}", f".include {settings['netlist']}", *text[1:]]) + "\n"


def bench_deck(path, settings, folder):
    deck = assemble(path, settings)
    if "./sar_ctrl.vvp" in deck:
        build(COSIM_SOURCES, folder / "sar_ctrl.vvp", [])
    return deck


# ---------------------------------------------------------------------------
# Comparator core
# ---------------------------------------------------------------------------

def core_deck(title, settings, inputs_mv, forced):
    kind = "forced" if forced else "free"
    deck = [f"{title}",
            f".include {settings['header']}",
            f".include {settings['netlist']}",
            ".param tclk = {1/fclk}",
            ".csparam tclk = {1/fclk}",
            ".param vcm = 0.6",
            "vdd  vdd  0  {vdd}",
            "* first evaluation 10 ns in, the second is measured",
            "vclk clks 0  pulse(0 {vdd} 10n 1n 1n {0.5*tclk-1n} {tclk})",
            "rclk clks clk 100"]
    saves = ["v(vdd)", "v(clk)"]
    for index, millivolts in enumerate(inputs_mv):
        core = f"x{index}"
        deck += [f"* core {index} at {millivolts:+.4f} mV",
                 f"xb{index}  vbn{index}  vdd  0  bias",
                 f"vp{index}  sp{index}  0  {{vcm + {millivolts / 2:.6f}m}}",
                 f"vn{index}  sn{index}  0  {{vcm - {millivolts / 2:.6f}m}}",
                 f"rp{index}  sp{index}  p{index}  100",
                 f"rn{index}  sn{index}  n{index}  100",
                 f"cp{index}  p{index}  0  10p",
                 f"cn{index}  n{index}  0  10p",
                 f"{core}  p{index} n{index} clk vbn{index} op{index} on{index} va{index} vdd 0  comparator_core",
                 f"xlp{index}  op{index}  0 0 vdd vdd  lp{index}  sky130_fd_sc_hd__buf_2",
                 f"xln{index}  on{index}  0 0 vdd vdd  ln{index}  sky130_fd_sc_hd__buf_2",
                 f"xlv{index}  va{index}  0 0 vdd vdd  lv{index}  sky130_fd_sc_hd__buf_2"]
        if forced:
            deck += [f"vsa{index}  {core}.wonn_b  0  {{vdd}}",
                     f"vsb{index}  {core}.wonp_b  0  {{vdd}}"]
            saves += [f"v({core}.detp)", f"v({core}.detn)"]
        else:
            saves += [f"v(op{index})", f"v(on{index})", f"v(va{index})"]

    deck += [".options method=gear",
             ".control",
             "set num_threads=1",
             "save " + " ".join(saves),
             "let tstop = 15n + 1.5*tclk",
             "tran 0.25n $&tstop",
             "let vmid = v(vdd)[0]/2",
             "let tedge = -1",
             "let tfall = -1",
             "meas tran tedge when v(clk)=$&vmid rise=2",
             "meas tran tfall when v(clk)=$&vmid fall=2"]
    for index, millivolts in enumerate(inputs_mv):
        core = f"x{index}"
        if forced:
            deck += [f"let tp{index} = -1",
                     f"let tn{index} = -1",
                     f"meas tran tp{index} when v({core}.detp)=$&vmid rise=1 td=$&tedge",
                     f"meas tran tn{index} when v({core}.detn)=$&vmid rise=1 td=$&tedge",
                     f"if (tedge > 0) & (tp{index} > tedge) & (tn{index} > tedge)",
                     f"  let lead{index} = tn{index} - tp{index}",
                     f"  echo \"vtc_{kind} {index} {millivolts:.6f} $&lead{index}\"",
                     "end"]
        else:
            deck += [f"let tv{index} = -1",
                     f"let hp{index} = -1",
                     f"let hn{index} = -1",
                     f"let hv{index} = -1",
                     f"meas tran tv{index} when v(va{index})=$&vmid rise=1 td=$&tedge",
                     f"meas tran hp{index} find v(op{index}) at=$&tfall",
                     f"meas tran hn{index} find v(on{index}) at=$&tfall",
                     f"meas tran hv{index} find v(va{index}) at=$&tfall",
                     f"if (tedge > 0) & (tv{index} > tedge) & (tv{index} < tfall) & (hv{index} > vmid)",
                     f"  let delay{index} = tv{index} - tedge",
                     f"  let up{index} = hp{index} gt vmid",
                     f"  let down{index} = hn{index} gt vmid",
                     f"  echo \"vtc_{kind} {index} {millivolts:.6f} $&delay{index} $&up{index} $&down{index}\"",
                     "end"]
    deck += [".endc", ".end"]
    return "\n".join(deck) + "\n"


def line_fit(points):
    """Least-squares (slope, intercept) of (x, y) points."""
    try:
        return codefit.least_squares(points)
    except codefit.FitError:
        raise ModelError("a fit needs two different inputs") from None


def vtc_fit(points):
    """(gain in s/V, offset in V) of (input V, time lead of the p channel s)."""
    gain, intercept = line_fit(points)
    if gain <= 0:
        raise ModelError(f"the higher input does not lead (VTC gain {gain:.3g} s/V)")
    return gain, -intercept / gain


def regeneration_fit(points):
    """(fast, tau, knee) in ns of (time lead s, clock edge to VALID s).

    VALID follows fast + tau * ln(knee / |lead|) below the knee and fast
    above it, where fast is the quickest decision of the set.
    """
    samples = [(math.log(abs(lead) * 1e9), delay * 1e9) for lead, delay in points if lead != 0]
    if len(samples) < 3:
        raise ModelError("the regeneration fit needs three decisions")
    slope, intercept = line_fit(samples)
    tau = -slope
    if tau <= 0:
        raise ModelError(f"VALID does not come later for a smaller lead (slope {slope:.3g} ns)")
    fast = min(delay for _, delay in samples)
    return fast, tau, math.exp((intercept - fast) / tau)


def comparator(settings, folder):
    text = simulate(folder, "vtc_forced", core_deck("vtc forced: channel lead at small inputs",
                                                    settings, FORCED_MV, True))
    forced = rows(text, "vtc_forced", len(FORCED_MV), "vtc_forced")
    for (millivolts, lead), expected in zip(forced, FORCED_MV):
        if abs(millivolts - expected) > 1e-9:
            raise ModelError(f"vtc_forced: input {millivolts} mV, {expected} mV expected")
    gain, offset = vtc_fit([(millivolts * 1e-3, lead) for millivolts, lead in forced])

    # decisions about the VTC offset, so that their signs are known
    around = [offset * 1e3 + millivolts for millivolts in FREE_MV]
    text = simulate(folder, "vtc_free", core_deck("vtc free: decisions and VALID about the offset",
                                                  settings, around, False))
    free = rows(text, "vtc_free", len(FREE_MV), "vtc_free")
    decisions = []
    for (millivolts, delay, up, down), step in zip(free, FREE_MV):
        if (up, down) != ((1.0, 0.0) if step > 0 else (0.0, 1.0)):
            raise ModelError(f"vtc_free: the core decided {millivolts:.4f} mV against its VTC")
        decisions.append((gain * (millivolts * 1e-3 - offset), delay))
    fast, tau, knee = regeneration_fit(decisions)
    return {"gain": gain, "offset": offset, "fast": fast, "tau": tau, "knee": knee}


# ---------------------------------------------------------------------------
# Sampler and top plate
# ---------------------------------------------------------------------------

def sampler_resistance(settings, folder):
    text = simulate(folder, "switch", bench_deck("benches/switch.sp", settings, folder))
    points = rows(text, "ron_point", RON_POINTS, "switch")
    for step, (volts, _) in enumerate(points):
        if abs(volts - step * RON_STEP) > 5e-3:
            raise ModelError(f"switch: point {step} sits at {volts:.4f} V, off its step")
    table = [ohm for _, ohm in points]
    if min(table) <= 0:
        raise ModelError("switch: a resistance is not positive")
    return table


# inputs of the hold bench, differential V, as benches/hold.sp steps them
HOLD_INPUTS = [-1.10, -0.55, 0.0, 0.55, 1.10]


def hold_fit(points):
    """Gain of the held top-plate difference against the input, of
    (input V, held minus input uV) points at the inputs of HOLD_INPUTS."""
    if len(points) != len(HOLD_INPUTS):
        raise ModelError(f"hold: {len(points)} points, {len(HOLD_INPUTS)} expected")
    for (volts, _), expected in zip(points, HOLD_INPUTS):
        if abs(volts - expected) > 5e-3:
            raise ModelError(f"hold: input {volts:.4f} V, {expected} V expected")
    gain, _ = line_fit([(volts, volts + error * 1e-6) for volts, error in points])
    if not 0.99 < gain < 1.01:
        raise ModelError(f"hold: the held difference has a gain of {gain:.5f}")
    return gain


def hold_gain(settings, folder):
    text = simulate(folder, "hold", bench_deck("benches/hold.sp", settings, folder))
    return hold_fit(rows(text, "hold_point", len(HOLD_INPUTS), "hold"))


def top_plate_deck(settings, ports, unit):
    """AC runs of the CDAC half as the converter loads it: the top plate's
    capacitance with the comparator joined and apart, then with VREF as the
    only AC source each control line's share of it, one line at VREF at a
    time."""
    rest = {"top": "top", "vref": "vref", "vdd": "vdd", "vss": "0"}
    reset = {port: port.startswith("ctl_h") or port == "ctl_0" for port in LINE_PORTS}
    missing = [port for port in [*TRIM_PORTS, *TRIM_REST_PORTS] if port not in ports]
    if missing:
        raise ModelError(f"netlist: cdac_half has no port {missing[0]}")
    width, length = unit
    deck = ["top plate: capacitance of the top plate, of each control line and of one unit",
            f".include {settings['header']}",
            f".include {settings['netlist']}",
            ".csparam supply = {vdd}",
            "vdd    vdd     0  {vdd}",
            "vrsrc  vref    0  dc {vref} ac 0",
            "* CDAC half in its reset state, each line from its own source",
            "xdac   " + " ".join(rest.get(port, port) for port in ports) + "  cdac_half"]
    deck += [f"v{port:<6} {port:<6} 0  {'{vdd}' if reset[port] else '0'}" for port in LINE_PORTS]
    deck += [f"v{port:<6} {port:<6} 0  0" for port in [*TRIM_PORTS, *TRIM_REST_PORTS]]
    deck += ["* switch in hold, comparator core joined and in its reset phase, with its bias",
             "vin    vin_src 0  0.6",
             "rin    vin_src vin 100",
             "xsw    vin vin top vdd 0 0 vdd 0  sample_switch",
             "xbias  vbn vdd 0  bias",
             "vother other 0  0.6",
             "vjoin  join  0  {vdd}",
             "xgate  top other cmpp cmpn join vdd 0  comparator_gate",
             "xcore  cmpp cmpn 0 vbn outp outn valid vdd 0  comparator_core",
             "* top plate held at 0.6 V through 1 Tohm, as in a conversion",
             "vhold  hold 0  0.6",
             "rhold  hold top  1e12",
             "iprobe 0 top  dc 0 ac 1",
             "* one unit alone, held at ground through 1 Tohm",
             f"xunit  unit 0  {UNIT_DEVICE}  w={width:g}  l={length:g}",
             "runit  unit 0  1e12",
             "iunit  0 unit  dc 0 ac 1",
             ".control",
             "set num_threads=1",
             "ac lin 1 1meg 1meg",
             "let ctop_f = -1/(2*pi*1e6*imag(v(top)))",
             "let unit_f = -1/(2*pi*1e6*imag(v(unit)))",
             "echo \"ctop_f = $&ctop_f\"",
             "echo \"unit_f = $&unit_f\"",
             "set ctop = \"$&ctop_f\"",
             "alter vjoin dc = 0",
             "ac lin 1 1meg 1meg",
             "let apart_f = -1/(2*pi*1e6*imag(v(top)))",
             "echo \"apart_f = $&apart_f\"",
             "alter vjoin dc = $&supply",
             "",
             "* VREF alone moves the top plate by the share of every net that",
             "* follows it, so the share with no line up is taken off each line.",
             "* Each ac run makes a plot of its own, so the figures carried across",
             "* are string variables. At 10 kHz the drivers' own RC is out of the",
             "* reading.",
             "alter iprobe acmag = 0",
             "alter iunit acmag = 0",
             "alter vrsrc acmag = 1"]
    deck += [f"alter v{port} dc = 0" for port in LINE_PORTS if reset[port]]
    deck += ["ac lin 1 10k 10k",
             "let share = real(v(top))",
             "set base = \"$&share\""]
    for index, port in enumerate(LINE_PORTS):
        deck += [f"alter v{port} dc = $&supply",
                 "ac lin 1 10k 10k",
                 f"let line{index} = (real(v(top)) - $base)*$ctop",
                 f"echo \"line_farad {index} $&line{index}\"",
                 f"alter v{port} dc = 0"]

    # Each trim unit at VREF moves the top plate through the bridge, which
    # floats as it does after the hold edge.
    for index, port in enumerate(TRIM_PORTS):
        deck += [f"alter v{port} dc = $&supply",
                 "ac lin 1 10k 10k",
                 f"let trim{index} = real(v(top)) - $base",
                 f"echo \"trim_share {index} $&trim{index}\"",
                 f"alter v{port} dc = 0"]
    deck += [".endc", ".end"]
    return "\n".join(deck) + "\n"


def line_weights(measured, units, unit_farad):
    """Checks each line's measured capacitance against its unit count. In a
    drawn array every unit brings its own wiring to the top plate, so the
    counts are read against the array's mean unit, which may exceed the lone
    unit by that wiring but never fall short of it."""
    array_unit = sum(measured) / sum(units)
    if not 1 - UNIT_TOLERANCE < array_unit / unit_farad < 1 + UNIT_WIRING:
        raise ModelError(f"top_plate: a unit of the array weighs {array_unit / unit_farad:.3f} "
                         "lone units")
    for port, farad, count in zip(LINE_PORTS, measured, units):
        if not abs(farad / array_unit - count) < max(0.5, UNIT_TOLERANCE * count):
            raise ModelError(f"top_plate: {port} weighs {farad / array_unit:.2f} units, "
                             f"the netlist gives it {count}")
    return measured


def top_plate(settings, folder, ports, units):
    lines, fixed, unit = units
    text = simulate(folder, "top_plate", top_plate_deck(settings, ports, unit))
    found = figures(text, ["ctop_f", "apart_f", "unit_f"], "top_plate")
    if found["unit_f"] <= 0:
        raise ModelError("top_plate: the unit is not positive")
    gate = found["ctop_f"] - found["apart_f"]
    if not 0 < gate < 0.1 * found["ctop_f"]:
        raise ModelError(f"top_plate: the comparator adds {gate * 1e15:.1f} fF to the top plate")
    measured = [values[0] for values in rows(text, "line_farad", len(LINE_PORTS), "top_plate")]
    weights = line_weights(measured, lines, found["unit_f"])
    ct = sum(weights) + fixed * found["unit_f"]
    parasitic = found["ctop_f"] - ct
    if parasitic <= 0:
        raise ModelError("top_plate: the parasitic is not positive")
    shares = trim_shares([values[0] for values in rows(text, "trim_share", len(TRIM_PORTS), "top_plate")])
    return {"unit": found["unit_f"], "lines": weights, "ct": ct, "parasitic": parasitic, "gate": gate,
            "trim": [settings["vref"] * share for share in shares]}


def trim_shares(shares):
    """Checks the trim units' shares of VREF on the top plate, units 5 to 0:
    each of units 4 to 0 twice the next, and unit 5 near half of unit 0,
    which its larger share of plate edge and wiring takes up to 0.75."""
    if min(shares) <= 0:
        raise ModelError("top_plate: a trim unit does not move the top plate up")
    quarter, binary = shares[0], shares[1:]
    for upper, lower in zip(binary, binary[1:]):
        if not 1.9 < upper / lower < 2.1:
            raise ModelError(f"top_plate: trim units weigh {upper / lower:.3f} to one, not two")
    if not 0.4 < quarter / binary[-1] < 0.75:
        raise ModelError(f"top_plate: trim unit 5 weighs {quarter / binary[-1]:.3f} of unit 0")
    return shares


def full_scale(settings, cdac):
    """Differential range: the steps divide by the whole top plate, the sample
    by the top plate without the comparator, which joins after the hold."""
    return 2 * settings["vref"] * cdac["ct"] / (cdac["ct"] + cdac["parasitic"] - cdac["gate"])


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

def parameter_file(settings, units, cdac, table, vtc, noise, sigma, hold):
    lines, fixed, _ = units
    values = [
        ("real", "VREF", f"{settings['vref']:.6g}"),
        ("real", "HOLD_GAIN", f"{hold:.7f}"),
        ("real", "FCLK", f"{settings['fclk']:.9g}"),
        ("real", "TEMP_KELVIN", f"{settings['temp'] + 273.15:.6g}"),
        ("real", "SOURCE_OHM", f"{SOURCE_OHM:.6g}"),
        ("real", "UNIT_FARAD", f"{cdac['unit']:.6e}"),
        ("real", "UNIT_SIGMA", f"{sigma:.6e}"),
        ("real", "PARASITIC_FARAD", f"{cdac['parasitic']:.6e}"),
        ("real", "GATE_FARAD", f"{cdac['gate']:.6e}"),
        ("integer", "LINES", f"{len(lines)}"),
        ("integer", "TRIM_UNITS", f"{len(cdac['trim'])}"),
        ("integer", "FIXED_UNITS", f"{fixed}"),
        ("integer", "RON_POINTS", f"{len(table)}"),
        ("real", "RON_STEP", f"{RON_STEP:.6g}"),
        ("real", "VTC_GAIN", f"{vtc['gain'] * 1e9:.6g}"),
        ("real", "VTC_OFFSET", f"{vtc['offset']:.6e}"),
        ("real", "VTC_NOISE", f"{noise * 1e-3:.6e}"),
        ("real", "VALID_FAST", f"{vtc['fast']:.6g}"),
        ("real", "REGEN_TAU", f"{vtc['tau']:.6g}"),
        ("real", "REGEN_KNEE", f"{vtc['knee']:.6g}"),
    ] + [("integer", name, f"{value}") for name, value in SEEDS.items()]

    text = ["// " + "-" * 75,
            f"// model_params.svh  model parameters at corner {settings['corner']}",
            "// " + "-" * 75,
            "// VTC_GAIN in ns/V, times in ns, the rest in SI units.",
            ""]
    text += [f"localparam {kind:<7} {name:<15} = {value};" for kind, name, value in values]
    text += ["", "// units of each control line, H8 to H1, L8 to L1, G0",
             "function automatic integer line_units(input integer line);",
             "    case (line)"]
    text += [f"        {index:>2}:      return {count};" for index, count in enumerate(lines)]
    text += ["        default: return 0;", "    endcase", "endfunction", "",
             "// capacitance of each control line to the top plate in F, as measured",
             "function automatic real line_capacitance(input integer line);",
             "    case (line)"]
    text += [f"        {index:>2}:      return {farad:.6e};" for index, farad in enumerate(cdac["lines"])]
    text += ["        default: return 0.0;", "    endcase", "endfunction", "",
             "// top-plate move of each trim unit from ground to VREF in V, units 5 to 0",
             "function automatic real trim_volts(input integer unit);",
             "    case (unit)"]
    text += [f"        {unit:>2}:      return {volts:.6e};"
             for unit, volts in zip(range(len(cdac["trim"]) - 1, -1, -1), cdac["trim"])]
    text += ["        default: return 0.0;", "    endcase", "endfunction", "",
             f"// sampler resistance in ohm, input at {RON_STEP:g} V a point from 0 V",
             "function automatic real ron_point(input integer index);",
             "    case (index)"]
    text += [f"        {index:>2}:      return {ohm:.4f};" for index, ohm in enumerate(table)]
    text += ["        default: return 0.0;", "    endcase", "endfunction", ""]
    return "\n".join(text)


def build(sources, output, include):
    command = ["iverilog", "-g2012", *(f"-I{folder}" for folder in include), "-o", str(output),
               *(str(ROOT / source) for source in sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or done.stdout.strip() or done.stderr.strip():
        raise ModelError(f"iverilog: {(done.stderr or done.stdout).strip()[:300]}")


def model_output(text, expected, source):
    """(level and residue lines, unresolved conversions) of a model run's
    output."""
    levels, counts = [], {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in ("level", "residue"):
            levels.append(line)
        elif len(words) == 2 and words[0] in ("conversions", "unresolved") and words[1].isdigit() \
                and words[0] not in counts:
            counts[words[0]] = int(words[1])
        else:
            raise ModelError(f"{source}: unparsed line {line!r}")
    if counts.get("conversions") != expected or "unresolved" not in counts:
        raise ModelError(f"{source}: {counts.get('conversions', 0)} conversions, {expected} expected")
    return "\n".join(levels), counts["unresolved"]


def run_model(folder, arguments, expected):
    source = f"model {arguments[0].split('=')[-1]}"
    done = subprocess.run(["vvp", "-n", str(folder / "model.vvp"), *arguments],
                          capture_output=True, text=True, cwd=folder)
    if done.returncode != 0 or done.stderr.strip():
        raise ModelError(f"{source}: {(done.stderr or done.stdout).strip()[:300]}")
    return model_output(done.stdout, expected, source)


def trim_output(text, expected):
    """(offset mV, trimmed code, residual mV) of each die of a trim run."""
    dies, total = [], None
    for line in text.splitlines():
        words = line.split()
        try:
            if len(words) == 5 and words[0] == "die" and int(words[1]) == len(dies):
                offset, code, residual = float(words[2]), int(words[3]), float(words[4])
                if not (math.isfinite(offset) and math.isfinite(residual) and -32 <= code <= 31):
                    raise ValueError
                dies.append((offset, code, residual))
                continue
            if len(words) == 2 and words[0] == "dies" and total is None:
                total = int(words[1])
                continue
        except ValueError:
            pass
        raise ModelError(f"model trim: unparsed line {line!r}")
    if total != expected or len(dies) != expected:
        raise ModelError(f"model trim: {len(dies)} dies, {expected} expected")
    return dies


def trim_population(folder):
    build(TRIM_SOURCES, folder / "trim.vvp", [folder])
    done = subprocess.run(["vvp", "-n", str(folder / "trim.vvp"), f"+dies={TRIM_DIES}",
                           f"+range={TRIM_RANGE_MV * 1e-3:.6g}", f"+count={TRIM_COUNT}", f"+seed={TRIM_SEED}"],
                          capture_output=True, text=True, cwd=folder)
    if done.returncode != 0 or done.stderr.strip():
        raise ModelError(f"model trim: {(done.stderr or done.stdout).strip()[:300]}")
    (folder / "trim_dies.txt").write_text(done.stdout)
    return trim_output(done.stdout, TRIM_DIES)


def dc_comparison(transistor, modelled, transistor_log, model_log):
    """Prints both codes and residues of every level and returns the number
    of levels whose codes differ away from a transition."""
    try:
        real_residues = residue.parse_residues(transistor_log, len(transistor))
        model_residues = residue.parse_residues(model_log, len(modelled))
        for (_, code), value in zip(transistor, real_residues):
            residue.check_sign(code, value, residue.KICK_MARGIN)
        for (_, code), value in zip(modelled, model_residues):
            residue.check_sign(code, value)
        far = residue.far_mismatches([code for _, code in transistor], [code for _, code in modelled],
                                     real_residues, TIE_MARGIN)
    except residue.ResidueError as problem:
        raise ModelError(f"dc residues: {problem}") from None

    print("dc level  input V     transistors  residue    model  residue")
    for index, ((vin, real), (_, model), real_residue, model_residue) in enumerate(
            zip(transistor, modelled, real_residues, model_residues), start=1):
        print(f"dc {index:<5d}  {vin:+.5f}  {real:11d}  {real_residue:+7.3f}  {model:7d}  {model_residue:+7.3f}")
    return len(far)


def read_record(path, count):
    try:
        return linearity.parse_codes(path.read_text(), count)
    except (OSError, linearity.LinearityError) as problem:
        raise ModelError(f"{path.name}: {problem}") from None


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def bench(settings):
    folder = Path(settings["dir"])
    header = Path(settings["header"]).read_text()
    netlist = Path(settings["netlist"]).read_text()
    for stale in ("sine_codes.txt", "ramp_codes.txt", "dc_levels.txt", "model_params.svh", "model.vvp",
                  "trim.vvp", "trim_dies.txt"):
        (folder / stale).unlink(missing_ok=True)

    units = cdac_units(netlist)
    ports = read_subcircuits(netlist)["cdac_half"][0]
    width, length = units[2]
    sigma = matching_constant(header) / math.sqrt(width * length)

    # the transistor DC set runs beside the block runs
    dc_run = Run(folder, "adc_dc", bench_deck("benches/adc_dc.sp", settings, folder))
    try:
        vtc = comparator(settings, folder)
        noise = figures(simulate(folder, "noise", bench_deck("benches/noise.sp", settings, folder)),
                        ["td_ns", "vn_mv"], "noise")
        table = sampler_resistance(settings, folder)
        hold = hold_gain(settings, folder)
        cdac = top_plate(settings, folder, ports, units)

        (folder / "model_params.svh").write_text(
            parameter_file(settings, units, cdac, table, vtc, noise["vn_mv"], sigma, hold))
        build(MODEL_SOURCES, folder / "model.vvp", [folder])

        fullscale = full_scale(settings, cdac)
        amplitude = fullscale / 2 * 10 ** (-BACKOFF_DB / 20)
        _, sine_unresolved = run_model(folder, ["+mode=sine", f"+samples={SINE_SAMPLES}", f"+cycles={SINE_CYCLES}",
                                                f"+amplitude={amplitude:.9f}", "+codes=sine_codes.txt"], SINE_SAMPLES)
        sine = read_record(folder / "sine_codes.txt", SINE_SAMPLES)

        ramp_samples = round(RAMP_HITS * CODES * RAMP_OVERRANGE)
        edge = RAMP_OVERRANGE * fullscale / 2
        _, ramp_unresolved = run_model(folder, ["+mode=ramp", f"+samples={ramp_samples}", f"+from={-edge:.9f}",
                                                f"+to={edge:.9f}", "+codes=ramp_codes.txt"], ramp_samples)
        ramp = read_record(folder / "ramp_codes.txt", ramp_samples)
        dies = trim_population(folder)
    except BaseException:
        dc_run.stop()
        raise
    transistor_log = dc_run.finish()

    transistor = codefit.parse_levels(transistor_log, DC_LEVELS)
    (folder / "dc_levels.txt").write_text("".join(f"{vin:.6f}\n" for vin, _ in transistor))

    # The transient carries no device noise, so neither does the model here.
    model_levels, dc_unresolved = run_model(folder, ["+mode=dc", "+levels=dc_levels.txt", "+noiseless"],
                                            DC_LEVELS + 1)
    modelled = codefit.parse_levels(model_levels, DC_LEVELS)
    for (given, _), (used, _) in zip(transistor, modelled):
        if abs(given - used) > 1e-5:
            raise ModelError(f"model dc: level {used} V, {given} V expected")
    comparison = dc_comparison(transistor, modelled, transistor_log, model_levels)

    try:
        sndr = spectrum.sndr(sine, SINE_CYCLES)
        dnl, inl = linearity.ramp_linearity(ramp)
    except (spectrum.SpectrumError, linearity.LinearityError) as problem:
        raise ModelError(str(problem)) from None

    return [
        ("vtc_gain_ps_per_mv", vtc["gain"] * 1e9, ".2f"),
        ("vtc_offset_mv", vtc["offset"] * 1e3, ".4f"),
        ("valid_fast_ns", vtc["fast"], ".3f"),
        ("regen_tau_ns", vtc["tau"], ".4f"),
        ("td_ns", noise["td_ns"], ".3f"),
        ("vn_mv", noise["vn_mv"], ".4f"),
        ("ron_max_ohm", max(table), ".1f"),
        ("ron_min_ohm", min(table), ".1f"),
        ("hold_gain_ppm", (hold - 1) * 1e6, ".0f"),
        ("unit_ff", cdac["unit"] * 1e15, ".3f"),
        ("ct_pf", cdac["ct"] * 1e12, ".4f"),
        ("cp_ratio", cdac["parasitic"] / cdac["ct"], ".5f"),
        ("gate_ff", cdac["gate"] * 1e15, ".2f"),
        ("mismatch_sigma_pct", sigma * 100, ".4f"),
        ("fullscale_v", fullscale, ".4f"),
        ("sndr_db", sndr, ".2f"),
        ("dnl_lsb", dnl, ".4f"),
        ("inl_lsb", inl, ".4f"),
        ("unresolved", sine_unresolved + ramp_unresolved + dc_unresolved, "d"),
        ("agree_lsb", max(abs(model - real) for (_, model), (_, real) in zip(modelled, transistor)), "d"),
        ("far_mismatches", comparison, "d"),
        ("trim_step_mv", 2 * cdac["trim"][-1] * 1e3, ".4f"),
        ("trim_residual_mv", max(abs(residual) for _, _, residual in dies), ".4f"),
    ]


def main():
    try:
        settings = corner_settings(os.environ)
        results = bench(settings)
    except (ModelError, codefit.FitError, OSError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1
    for name, value, form in results:
        print(f"{name} = {value:{form}}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
