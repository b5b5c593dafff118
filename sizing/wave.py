#!/usr/bin/env python3
"""Wave (S-gate) MOSFET geometry."""

import argparse
import math
import numbers
import sys

# Every function works in metres and square metres; only the command line takes micrometres
# Half-octagon perimeter per unit apothem, 8 tan(22.5 deg)
OCTAGON_FACTOR = 8.0 * math.tan(math.pi / 8.0)
CONTACT_BAND = 0.5e-6


def _length(name, value):
    """Return value as a float in metres, or raise ValueError."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number in metres, got {value!r}")
    value = float(value)
    if not math.isfinite(value) or value <= 0.0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return value


def _radii_pair(r1, r2, names=("R1", "R2")):
    r1 = _length(names[0], r1)
    r2 = _length(names[1], r2)
    if r2 <= r1:
        raise ValueError(f"{names[1]} ({r2:g}) must be larger than {names[0]} ({r1:g})")
    return r1, r2


def size(r1, r2):
    """Schematic W and L of a Wave device from its channel radii (Wave paper, Section III, eq. 1)."""
    r1, r2 = _radii_pair(r1, r2)
    length = r2 - r1
    return length * 2.0 * math.pi / math.log(r2 / r1), length


def radii(w, l):
    """Channel radii that give W and L under the Wave relation."""
    w = _length("W", w)
    l = _length("L", l)
    r1 = l / math.expm1(2.0 * math.pi * l / w)
    return r1, r1 + l


def arc_extracted(r1, r2):
    """W and L that an extractor reads from true semicircular arcs."""
    r1, r2 = _radii_pair(r1, r2)
    width = math.pi * (r1 + r2)
    area = math.pi * (r2 ** 2 - r1 ** 2)
    return width, area / width


def octagon_extracted(a1, a2):
    """W and L that an extractor reads from two half-octagon rings of apothems a1 and a2."""
    a1, a2 = _radii_pair(a1, a2, names=("a1", "a2"))
    width = OCTAGON_FACTOR * (a1 + a2)
    area = OCTAGON_FACTOR * (a2 ** 2 - a1 ** 2)
    return width, area / width


def octagon_apothems(w, l):
    """Apothems of the half-octagon rings that extract as exactly W and L."""
    w = _length("W", w)
    l = _length("L", l)
    total = w / OCTAGON_FACTOR
    if total <= l:
        raise ValueError(f"W/L = {w / l:.3g} is too small for a half-octagon ring")
    return (total - l) / 2.0, (total + l) / 2.0


def junctions(r1, r2, band=CONTACT_BAND):
    """Drain and source area (m^2) and perimeter (m) of one Wave device."""
    r1, r2 = _radii_pair(r1, r2)
    band = _length("band", band)

    # Each side is an inner half-disc of radius R1 plus an outer half-ring of width band beyond R2
    area = math.pi * r1 ** 2 / 2.0 + math.pi * ((r2 + band) ** 2 - r2 ** 2) / 2.0
    perimeter = 2.0 * r1 + math.pi * (r2 + band) + 2.0 * band
    return {"ad": area, "as_": area, "pd": perimeter, "ps": perimeter}


def spice_parameters(r1, r2, band=CONTACT_BAND):
    width, length = size(r1, r2)
    junction = junctions(r1, r2, band)
    return (f"w={width * 1e6:.4f}u l={length * 1e6:.4f}u "
            f"as={junction['as_'] * 1e12:.4f}p ad={junction['ad'] * 1e12:.4f}p "
            f"ps={junction['ps'] * 1e6:.4f}u pd={junction['pd'] * 1e6:.4f}u")


def _micrometres(text):
    try:
        return float(text) * 1e-6
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None


def command_size(arguments):
    r1, r2 = arguments.r1, arguments.r2
    width, length = size(r1, r2)
    ratio = width / length
    arc_width, arc_length = arc_extracted(r1, r2)
    octagon_width, octagon_length = octagon_extracted(r1, r2)
    a1, a2 = octagon_apothems(width, length)

    print(f"R1 = {r1 * 1e6:.4f} um, R2 = {r2 * 1e6:.4f} um, R2/R1 = {r2 / r1:.4f}")
    print(f"W = {width * 1e6:.4f} um, L = {length * 1e6:.4f} um, W/L = {ratio:.4f}")
    print(f"arc extracted W/L = {arc_width / arc_length:.4f} "
          f"({(arc_width / arc_length / ratio - 1.0) * 100:+.2f} % against the equation)")
    print(f"octagon at a = R extracted W/L = {octagon_width / octagon_length:.4f} "
          f"({(octagon_width / octagon_length / ratio - 1.0) * 100:+.2f} % against the equation)")
    print(f"octagon apothems for the equation: a1 = {a1 * 1e6:.4f} um ({a1 / r1:.4f} R1), "
          f"a2 = {a2 * 1e6:.4f} um ({a2 / r1:.4f} R1)")
    print(spice_parameters(r1, r2))
    return 0


def command_radii(arguments):
    r1, r2 = radii(arguments.w, arguments.l)
    print(f"R1 = {r1 * 1e6:.4f} um, R2 = {r2 * 1e6:.4f} um, R2/R1 = {r2 / r1:.4f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wave (S-gate) MOSFET geometry, lengths in um")
    commands = parser.add_subparsers(dest="command", required=True)

    sizing = commands.add_parser("size", help="W, L, extraction and junctions from R1 and R2")
    sizing.add_argument("r1", type=_micrometres, help="channel start radius in um")
    sizing.add_argument("r2", type=_micrometres, help="channel end radius in um")
    sizing.set_defaults(handler=command_size)

    inverse = commands.add_parser("radii", help="R1 and R2 from W and L")
    inverse.add_argument("w", type=_micrometres, help="width in um")
    inverse.add_argument("l", type=_micrometres, help="length in um")
    inverse.set_defaults(handler=command_radii)

    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except ValueError as error:
        print(f"wave: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
