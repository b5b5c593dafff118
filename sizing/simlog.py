"""Reading signoff sim output"""

import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

# Lines that signoff sim prints as information and that carry no figure
QUIET_PREFIXES = ("Not a sign-off", "note:")

BENCH_LINE = re.compile(r"^(?P<bench>[A-Za-z_]\w*) (?P<where>[^:]+): (?P<body>.*)$")
PAIR = re.compile(r"^(?P<name>[A-Za-z_]\w*)=(?P<value>\S+)$")
SPREAD = re.compile(r"^(?P<name>[A-Za-z_]\w*)=(?P<least>\S+?)\.\.(?P<greatest>\S+?)\(sigma (?P<sigma>\S+)\)$")
ROW_LINE = re.compile(r"^row (?P<row>[A-Za-z_][\w-]*), (?P<verdict>[^:]+): (?P<rest>.*)$")
ROW_VALUE = re.compile(
    r"^(?P<value>\S+)(?: (?P<unit>[^()]+?))? \((?P<limit>[^()]*)\) at (?P<where>[^;]+)(?:; (?P<more>.*))?$"
)


class SimLogError(Exception):
    pass


@dataclass
class Row:
    name: str
    verdict: str
    value: float | None = None
    unit: str = ""
    limit: str = ""
    where: str = ""
    reason: str = ""


@dataclass
class Spread:
    least: float
    greatest: float
    sigma: float


@dataclass
class SimLog:
    figures: dict = field(default_factory=dict)
    spreads: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)


def number(text, context):
    """A finite float, or SimLogError naming the line it came from."""
    try:
        value = float(text)
    except ValueError:
        raise SimLogError(f"not a number {text!r} in {context!r}") from None
    if not math.isfinite(value):
        raise SimLogError(f"non-finite value {text!r} in {context!r}")
    return value


def parse_row(line):
    match = ROW_LINE.match(line)
    if not match:
        raise SimLogError(f"unreadable row line {line!r}")
    verdict = match["verdict"].strip()
    rest = match["rest"]
    if verdict == "not measured":
        return Row(match["row"], verdict, reason=rest)
    if not (verdict.startswith("met") or verdict.startswith("missed")):
        raise SimLogError(f"unknown verdict {verdict!r} in {line!r}")
    value = ROW_VALUE.match(rest)
    if not value:
        raise SimLogError(f"unreadable row value in {line!r}")
    return Row(match["row"], verdict, number(value["value"], line), (value["unit"] or "").strip(),
               value["limit"], value["where"].strip())


def parse(text, bench):
    """Figures, mismatch spreads, rows and run errors of one bench's signoff sim output.

    Figures are keyed by (where, name), where is the corner with any sweep settings
    as printed ("typical tramp=1e-06"). A bench line whose body is not a list of
    name=number pairs is a run that gave no figure and goes to errors. Any other line
    that can't be read raises SimLogError.
    """
    log = SimLog()
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith(QUIET_PREFIXES):
            continue
        if line.startswith("SIGNOFF ERROR"):
            log.errors.append(line)
            continue
        if line.startswith("row "):
            row = parse_row(line)
            log.rows[row.name] = row
            continue

        # bench lines: figures, mismatch spreads or a failed run
        match = BENCH_LINE.match(line)
        if not match or match["bench"] != bench:
            raise SimLogError(f"unexpected line {line!r}")
        where = match["where"].strip()
        pieces = [piece.strip() for piece in match["body"].split(", ")]
        if where.endswith(" mismatch"):
            where = where[: -len(" mismatch")]
            for piece in pieces:
                spread = SPREAD.match(piece)
                if not spread:
                    raise SimLogError(f"unreadable spread {piece!r} in {line!r}")
                log.spreads[(where, spread["name"])] = Spread(
                    number(spread["least"], line), number(spread["greatest"], line),
                    number(spread["sigma"], line))
            continue
        pairs = [PAIR.match(piece) for piece in pieces]
        if not any(pairs):
            log.errors.append(line)
            continue
        for piece, pair in zip(pieces, pairs):
            if not pair:
                raise SimLogError(f"unreadable figure {piece!r} in {line!r}")
            log.figures[(where, pair["name"])] = number(pair["value"], line)
    return log


def sample_figures(text, names):
    """Figures printed as 'name = number' in one ngspice run log; every name must be there."""
    found = {}
    for line in text.splitlines():
        parts = line.split(" = ")
        if len(parts) == 2 and parts[0].strip() in names:
            found[parts[0].strip()] = number(parts[1].strip(), line)
    missing = [name for name in names if name not in found]
    if missing:
        raise SimLogError(f"no line for {', '.join(missing)}")
    return found


def load_config(path, root="."):
    """Corners and rows of a signoff configuration, with its includes merged."""
    root = Path(root)
    corners, rows = [], []
    seen = set()

    def visit(name):
        if name in seen:
            raise SimLogError(f"{name} is included twice")
        seen.add(name)
        source = root / name
        try:
            data = tomllib.loads(source.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SimLogError(f"{source}: {error}") from None
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            visit(include)
        corners.extend(data.get("corner", []))
        rows.extend(data.get("spec", []))

    visit(str(path))
    return corners, rows


def rows_by_figure(rows, bench):
    """Row names of one bench, keyed by the figure that each judges."""
    found = {}
    for row in rows:
        owner, _, figure = row["figure"].partition(".")
        if owner == bench:
            found.setdefault(figure, []).append(row["name"])
    return found


def netlist_origin(text, cells):
    """Sentence naming which cells a signoff sim run took from schematics and which from layouts."""
    found = re.findall(r"^Not a sign-off\. Schematic of (.+?); runs in ", text, re.M)
    # kind models prints "Configured", kind analog "Extracted", where no cell came from a schematic
    drawn_only = re.findall(r"^Not a sign-off\. (?:Configured|Extracted) netlists; runs in ", text, re.M)
    if drawn_only and found:
        raise SimLogError("runs used different netlists: some took schematics and some none")
    if drawn_only:
        # signoff names no schematic, so every cell came from its layout
        return f"{', '.join(cells)} are simulated from their extracted layouts."
    if not found:
        raise SimLogError("signoff sim printed no netlist line")
    if len(set(found)) != 1:
        raise SimLogError("runs used different netlists: " + " / ".join(sorted(set(found))))
    schematic = [name.strip() for name in found[0].split(",")]
    drawn = [name for name in cells if name not in schematic]
    unknown = [name for name in schematic if name not in cells]
    if unknown and not any(name.startswith("sg13g2_") for name in unknown):
        raise SimLogError(f"netlist line names cells outside the configuration: {', '.join(unknown)}")
    listed = [name for name in schematic if name in cells]
    if not drawn:
        return f"Every figure is from the schematic netlists ({', '.join(listed)}), not from a layout."
    return (f"{', '.join(drawn)} are simulated from their extracted layouts, "
            f"and {', '.join(listed)} from their schematics.")


def config_cells(path, root="."):
    """The cells that a configuration lists in [library]."""
    with open(Path(root) / path, "rb") as handle:
        cells = tomllib.load(handle).get("library", {}).get("cells")
    if not cells:
        raise SimLogError(f"{path} lists no cells")
    return list(cells)


def checked(result, bench, config, root="."):
    """The parsed log of a finished signoff sim and the sentence naming its netlists, or SimLogError."""
    if result.returncode not in (0, 1):
        raise SimLogError(f"signoff sim exited with {result.returncode}: {result.stderr.strip()}")
    log = parse(result.stdout, bench)
    if log.errors:
        raise SimLogError(f"the run failed: {log.errors[0]}")
    return log, netlist_origin(result.stdout, config_cells(config, root))
