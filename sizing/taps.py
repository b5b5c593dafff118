#!/usr/bin/env python3
"""Tap stripes of the feedback strings"""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sizing import simlog  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NETLIST = "circuit/illa_network.spice"
CONFIG = "signoff/illa.toml"
SOURCE_OHMS = 200.0
TAU = 15e-9
GRID_UM = 0.005
MIN_TRIM_UM = 2.0

# Steps from the input end of a string, with the gain ratio that each tap sets
STEPS = ("gain12", "gain6", "gain0")
SEGMENTS = ("1", "2", "3", "4")
SIDES = {"P": ("inp", "tp12", "tp6", "tp0", "out_n"), "N": ("inn", "tn12", "tn6", "tn0", "out_p")}
# One stripe of a segment: XRP1_2 is the second unit of segment 1, XRP1_T its trim, XRP1 a lone stripe
RESISTOR = re.compile(r"^(?P<name>XR(?P<side>[PN])(?P<index>[1-4])(?:_(?P<stripe>\d+|T))?) "
                      r".*\brppd\s+w=(?P<w>[\d.]+)u\s+l=(?P<l>[\d.]+)u\s*$")


class TapError(Exception):
    pass


def progress(message):
    print(f"taps: {message}", file=sys.stderr, flush=True)


@dataclass
class Rppd:
    """Resistance of one rppd width as ohm_per_um * l + head_ohm, from a pair of runs."""
    width_um: float
    ohm_per_um: float
    head_ohm: float

    def resistance(self, length_um):
        return self.ohm_per_um * length_um + self.head_ohm

    def length(self, ohms):
        length = (ohms - self.head_ohm) / self.ohm_per_um
        if length <= 0:
            raise TapError(f"{ohms:.1f} ohm is below the heads' {self.head_ohm:.1f} ohm at w={self.width_um}u")
        return length


@dataclass
class Cmim:
    """Capacitance of a square cap_cmim as per_um2 * s^2 + per_um * 4 s, from a pair of runs."""
    per_um2: float
    per_um: float

    def side(self, farads):
        a, b = self.per_um2, 4.0 * self.per_um
        return (-b + math.sqrt(b * b + 4.0 * a * farads)) / (2.0 * a)

    def capacitance(self, side_um):
        return self.per_um2 * side_um ** 2 + 4.0 * self.per_um * side_um


def fit_pair(first, second):
    """Slope and intercept of the line through two (x, y) points."""
    (x1, y1), (x2, y2) = first, second
    if x1 == x2:
        raise TapError("a pair of runs needs two different sizes")
    slope = (y2 - y1) / (x2 - x1)
    return slope, y1 - slope * x1


def fit_cmim(first, second):
    """Area and edge coefficients of cap_cmim from two squares (side_um, farads)."""
    (s1, c1), (s2, c2) = first, second
    determinant = s1 * s1 * 4 * s2 - s2 * s2 * 4 * s1
    if determinant == 0:
        raise TapError("a pair of runs needs two different sizes")
    per_um2 = (c1 * 4 * s2 - c2 * 4 * s1) / determinant
    per_um = (s1 * s1 * c2 - s2 * s2 * c1) / determinant
    return Cmim(per_um2, per_um)


def ratios(segments, source=SOURCE_OHMS):
    """Ideal gain of each step: string resistance after its tap over that before it."""
    total = source + sum(segments)
    before = source
    found = {}
    for step, segment in zip(STEPS, segments[:3]):
        before += segment
        found[step] = (total - before) / before
    return found


def shifts(gains, windows):
    """dB that moves the middle of each step's spread over corners to the middle of its window."""
    found = {}
    for step in STEPS:
        values = [corner[step] for corner in gains.values()]
        if not values:
            raise TapError(f"no gain for {step}")
        low, high = windows[step]
        found[step] = (low + high) / 2 - (min(values) + max(values)) / 2
    return found


def centred(segments, shift_db, source=SOURCE_OHMS):
    """Segment resistances for the shifted ratios, keeping the string's total resistance."""
    total = source + sum(segments)
    present = ratios(segments, source)
    before = [total / (1.0 + present[step] * 10 ** (shift_db[step] / 20.0)) for step in STEPS]
    edges = [source] + before + [total]
    result = [high - low for low, high in zip(edges, edges[1:])]
    if any(value <= 0 for value in result):
        raise TapError(f"shifts {shift_db} leave a segment of no resistance")
    return result


def snap(length_um):
    return round(length_um / GRID_UM) * GRID_UM


def stripes(ohms, rppd, unit_um):
    """Whole unit stripes and one trim stripe (0 for none) that make a segment's resistance."""
    unit_ohms = rppd.resistance(unit_um)
    count = int(ohms // unit_ohms)
    rest = ohms - count * unit_ohms
    if rest < rppd.ohm_per_um * GRID_UM / 2:
        return count, 0.0

    # A trim too short to be more than its heads takes one unit along
    if rest < rppd.resistance(MIN_TRIM_UM) and count:
        count -= 1
        rest += unit_ohms
    trim = snap(rppd.length(rest))
    if trim < MIN_TRIM_UM:
        raise TapError(f"{ohms:.1f} ohm needs a {trim:.3f} um trim, under {MIN_TRIM_UM:g} um")
    return count, trim


def stripe_lengths(count, trim_um, unit_um):
    return [unit_um] * count + ([trim_um] if trim_um else [])


# Netlist

@dataclass
class Strings:
    """Stripe lengths of the four segments, the same for both strings."""
    width_um: float
    unit_um: float | None
    segments: list

    def resistances(self, rppd):
        return [sum(rppd.resistance(length) for length in lengths) for lengths in self.segments]


def read_strings(text):
    """Width, unit length and stripes of the strings; both strings must be the same."""
    found = {}
    widths, units = set(), set()
    for line in text.splitlines():
        match = RESISTOR.match(line.strip())
        if not match:
            continue
        width, length = float(match["w"]), float(match["l"])
        found.setdefault((match["side"], match["index"]), []).append(length)
        widths.add(width)
        if match["stripe"] and match["stripe"] != "T":
            units.add(length)
    missing = [f"XR{side}{index}" for side in SIDES for index in SEGMENTS if (side, index) not in found]
    if missing:
        raise TapError(f"no rppd line for {', '.join(missing)}")
    for index in SEGMENTS:
        if found["P", index] != found["N", index]:
            raise TapError(f"XRP{index} and XRN{index} differ")
    if len(widths) != 1:
        raise TapError(f"segments have different widths {sorted(widths)}")
    if len(units) > 1:
        raise TapError(f"unit stripes have different lengths {sorted(units)}")
    return Strings(widths.pop(), units.pop() if units else None, [found["P", index] for index in SEGMENTS])


def string_lines(side, width_um, unit_um, plan):
    """Netlist lines of one string, each segment's units first and its trim next to the segment's far node."""
    nodes = SIDES[side]
    lines = []
    for index, first, last, (count, trim) in zip(SEGMENTS, nodes, nodes[1:], plan):
        lengths = stripe_lengths(count, trim, unit_um)
        names = [str(k) for k in range(1, count + 1)] + (["T"] if trim else [])
        ends = [first] + [f"{side.lower()}{index}_{k}" for k in range(1, len(lengths))] + [last]
        for name, length, a, b in zip(names, lengths, ends, ends[1:]):
            lines.append(f"XR{side}{index}_{name} {a} {b} vss rppd w={width_um:g}u l={length:.3f}u")
    return lines


def cap_lines(sides_um):
    lines = {}
    for side, nodes in SIDES.items():
        for index, cap_side, a, b in zip(SEGMENTS, sides_um, nodes, nodes[1:]):
            lines[f"XC{side}{index}"] = f"XC{side}{index} {a} {b} cap_cmim w={cap_side:.2f}u l={cap_side:.2f}u"
    return lines


def rewrite(text, strings, caps):
    """Netlist text with each string's stripes in place of its old ones and each listed cap replaced."""
    out, done = [], set()
    for line in text.splitlines():
        match = RESISTOR.match(line.strip())
        name = line.split(" ", 1)[0]
        if match:
            if match["side"] not in done:
                out.extend(strings[match["side"]])
                done.add(match["side"])
        elif name in caps:
            out.append(caps[name])
            done.add(name)
        else:
            out.append(line)
    missing = sorted((set(strings) | set(caps)) - done)
    if missing:
        raise TapError(f"no line for {', '.join(missing)}")
    return "\n".join(out) + "\n"


# Measured pairs

def spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    files = sorted(osdi.glob("*.osdi"))
    if not files:
        raise TapError(f"no osdi files in {osdi}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + [f"osdi {path}" for path in files]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(folder, name, deck, names):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    path = folder / name
    path.write_text(deck.replace("MODELS", str(models)))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / (name + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TapError(f"ngspice failed on {path}, see {path}.log")
    try:
        return simlog.sample_figures(result.stdout, names)
    except simlog.SimLogError as error:
        raise TapError(f"{path}: {error}") from None


def measure_rppd(folder, width_um):
    """Resistance of two rppd lengths at one width, typical, 27 C, 10 mV across."""
    short, long = 10 * width_um, 40 * width_um
    deck = f"""rppd length pair
.lib MODELS/cornerRES.lib res_typ
.temp 27
v1 a 0 0.01
xr1 a 0 0 rppd w={width_um}u l={short}u
v2 b 0 0.01
xr2 b 0 0 rppd w={width_um}u l={long}u
.control
op
let short = -0.01/i(v1)
let long = -0.01/i(v2)
echo "short = $&short"
echo "long = $&long"
.endc
.end
"""
    found = run_deck(folder, "rppd_pair.sp", deck, ["short", "long"])
    slope, intercept = fit_pair((short, found["short"]), (long, found["long"]))
    return Rppd(width_um, slope, intercept)


def measure_cmim(folder):
    """Capacitance of two cap_cmim squares at 1 MHz, typical."""
    small, large = 20.0, 60.0
    deck = f"""cap_cmim size pair
.lib MODELS/cornerCAP.lib cap_typ
.temp 27
v1 a 0 dc 0 ac 1
xc1 a 0 cap_cmim w={small}u l={small}u
v2 b 0 dc 0 ac 1
xc2 b 0 cap_cmim w={large}u l={large}u
.control
ac lin 1 1e6 1e6
let small = -imag(i(v1))/(2*pi*1e6)
let large = -imag(i(v2))/(2*pi*1e6)
echo "small = $&small"
echo "large = $&large"
.endc
.end
"""
    found = run_deck(folder, "cmim_pair.sp", deck, ["small", "large"])
    return fit_cmim((small, found["small"]), (large, found["large"]))


def windows(config):
    _, rows = simlog.load_config(config, ROOT)
    found = {}
    for row in rows:
        if row["figure"] in (f"gain.{step}_db" for step in STEPS):
            found[row["figure"][5:-3]] = (row["min"], row["max"])
    missing = [step for step in STEPS if step not in found]
    if missing:
        raise TapError(f"{config} has no window for {', '.join(missing)}")
    return found


def corner_gains(log_text):
    """Gain of each step at each corner from signoff sim output of the gain bench."""
    log = simlog.parse(log_text, "gain")
    if log.errors:
        raise TapError(f"gain runs failed: {log.errors[0]}")
    gains = {}
    for (where, name), value in log.figures.items():
        if name.endswith("_db") and name[:-3] in STEPS:
            gains.setdefault(where, {})[name[:-3]] = value
    if not gains:
        raise TapError("no gain figures in the log")
    for where, steps in gains.items():
        missing = [step for step in STEPS if step not in steps]
        if missing:
            raise TapError(f"{where} has no {', '.join(missing)}")
    return gains


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", help="saved output of signoff sim CONFIG gain at every corner; "
                        "without it the strings keep their ratios")
    parser.add_argument("--width", type=float, help="new rppd width in um (default: the present one)")
    parser.add_argument("--unit", type=float, help="new unit stripe length in um (default: the present one)")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--scratch", default="build/taps")
    parser.add_argument("--write", action="store_true", help="rewrite the netlist's string lines")
    args = parser.parse_args(argv)

    try:
        netlist = ROOT / args.netlist
        strings = read_strings(netlist.read_text())
        unit = snap(args.unit) if args.unit else strings.unit_um
        if not unit:
            raise TapError(f"{args.netlist} has no unit stripes yet: give --unit")
        scratch = ROOT / args.scratch
        scratch.mkdir(parents=True, exist_ok=True)
        spiceinit(scratch)

        # Measure present and new rppd widths
        width = strings.width_um
        present = measure_rppd(scratch, width)
        progress(f"rppd w={width:g}u: {present.ohm_per_um:.3f} ohm/um, heads {present.head_ohm:.2f} ohm")
        target = present
        if args.width and args.width != width:
            target = measure_rppd(scratch, args.width)
            progress(f"rppd w={args.width:g}u: {target.ohm_per_um:.3f} ohm/um, heads {target.head_ohm:.2f} ohm")
        cmim = measure_cmim(scratch)
        progress(f"cap_cmim: {cmim.per_um2 * 1e15:.4f} fF/um2, {cmim.per_um * 1e18:.2f} aF/um")

        # Shift each step to its window's middle
        segments = strings.resistances(present)
        shift_db = {step: 0.0 for step in STEPS}
        if args.log:
            gains = corner_gains(Path(args.log).read_text())
            progress(f"gains at {len(gains)} corners: {', '.join(gains)}")
            shift_db = shifts(gains, windows(args.config))
        resistances = centred(segments, shift_db)

        # Cut each segment into unit stripes and a trim
        plan = [stripes(ohms, target, unit) for ohms in resistances]
        made = [sum(target.resistance(length) for length in stripe_lengths(count, trim, unit)) for count, trim in plan]
        for step in STEPS:
            progress(f"{step}: ratio {ratios(segments)[step]:.5f} -> {ratios(made)[step]:.5f}, "
                     f"shift {shift_db[step]:+.4f} dB")
        sides = [cmim.side(TAU / ohms) for ohms in made]
        for index, old, ohms, (count, trim), side in zip(SEGMENTS, segments, made, plan, sides):
            trimmed = f" + {trim:.3f}u" if trim else ""
            progress(f"segment {index}: {old:.1f} -> {ohms:.1f} ohm, {count} x {unit:g}u{trimmed}, cmim {side:.2f}u square")

        # Report and print
        strings_out = {side: string_lines(side, target.width_um, unit, plan) for side in SIDES}
        caps = cap_lines(sides)
        print("\n".join(line for side in SIDES for line in strings_out[side]))
        print("\n".join(caps[f"XC{side}{index}"] for side in SIDES for index in SEGMENTS))
        if args.write:
            netlist.write_text(rewrite(netlist.read_text(), strings_out, caps))
            progress(f"rewrote {args.netlist}")
    except (TapError, simlog.SimLogError, OSError) as error:
        print(f"taps: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
