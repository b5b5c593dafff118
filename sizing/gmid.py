#!/usr/bin/env python3
"""gm/ID tables for sg13_lv MOS."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"

DEVICES = ("nmos", "pmos")
LENGTHS_UM = (0.13, 0.25, 0.5, 1.0, 2.0)
WIDTH_UM = 10.0
VDD = 1.2
VGS_STEP = 0.005
VDS = 0.6
VDS_DELTA = 0.05
SUMMARY_GMID = (8.0, 12.0, 16.0, 20.0)

SWEEP_HEADER = ("v-sweep", "i(vd)")
SWEEP_FILES = {"low": "sweep_low.txt", "mid": "sweep_mid.txt", "high": "sweep_high.txt"}
TABLE_KEYS = ("lengths_um", "width_um", "vds", "vgs", "id_w", "gm_id", "gm_gds")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""

DECK = """* {device} gm/ID sweep, L = {length} um
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.temp 27
* abstol is lowered because long PMOS carry only a few pA at VGS = 0, where the
* default 1 pA tolerance puts ripple on gm/ID. Tighter still fails to converge.
.options abstol=1e-14

vsup s 0 {source}
{drain_source}
{gate_source}
XM1 d g s s sg13_lv_{device} w={width}u l={length}u ng=1

.control
set wr_singlescale
set wr_vecnames
alter vd dc={vds_low}
dc vgs 0 {vgs_stop} {vgs_step}
wrdata {low} i(vd)
alter vd dc={vds_mid}
dc vgs 0 {vgs_stop} {vgs_step}
wrdata {mid} i(vd)
alter vd dc={vds_high}
dc vgs 0 {vgs_stop} {vgs_step}
wrdata {high} i(vd)
.endc
.end
"""


class SweepError(RuntimeError):
    pass


def vgs_grid():
    count = int(round(VDD / VGS_STEP)) + 1
    return np.linspace(0.0, VDD, count)


def transconductance(vgs, drain_current):
    return np.gradient(np.asarray(drain_current, float), np.asarray(vgs, float), edge_order=2)


def gm_over_id(vgs, drain_current):
    drain_current = np.asarray(drain_current, float)
    if np.any(drain_current <= 0.0):
        raise ValueError("drain current must be positive at every point of the sweep")
    return transconductance(vgs, drain_current) / drain_current


def output_conductance(current_low, current_high, delta_vds):
    if not delta_vds > 0.0:
        raise ValueError(f"VDS step must be positive, got {delta_vds}")
    return (np.asarray(current_high, float) - np.asarray(current_low, float)) / delta_vds


def read_sweep(path, grid):
    """Return the drain current of one wrdata file, checked against the VGS grid."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: sweep file is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise SweepError(f"{path}: sweep file is empty")
    header = tuple(lines[0].split())
    if header != SWEEP_HEADER:
        raise SweepError(f"{path}: header {lines[0].strip()!r}, expected {' '.join(SWEEP_HEADER)!r}")

    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise SweepError(f"{path}: unparsed line ({error})") from error
    if data.shape != (len(grid), 2):
        raise SweepError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                         f"expected {len(grid)} rows of 2")
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path}: non-finite value")
    if not np.allclose(data[:, 0], grid, rtol=0.0, atol=1e-9):
        raise SweepError(f"{path}: sweep points differ from the VGS grid")

    # Flip the sign because ngspice reports the source current, which is negative here
    return -data[:, 1]


def build_table(vgs, current_low, current_mid, current_high, width_um, delta_vds):
    gm = transconductance(vgs, current_mid)
    gds = output_conductance(current_low, current_high, delta_vds)
    if np.any(gds <= 0.0):
        raise ValueError("output conductance is not positive at every point of the sweep")
    return {
        "id_w": np.asarray(current_mid, float) / width_um,
        "gm_id": gm_over_id(vgs, current_mid),
        "gm_gds": gm / gds,
    }


def save_tables(path, tables):
    np.savez(path, **tables)


def load_tables(path):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: table file is missing")
    try:
        with np.load(path, allow_pickle=False) as archive:
            tables = {key: np.asarray(archive[key], float) for key in TABLE_KEYS}
    except KeyError as error:
        raise SweepError(f"{path}: table entry {error} is missing") from error
    except (ValueError, OSError, EOFError) as error:
        raise SweepError(f"{path}: unreadable table ({error})") from error
    check_tables(tables, str(path))
    return tables


def check_tables(tables, origin="tables"):
    lengths = tables["lengths_um"]
    shape = (len(lengths), len(tables["vgs"]))
    for key in ("id_w", "gm_id", "gm_gds"):
        if tables[key].shape != shape:
            raise SweepError(f"{origin}: {key} has shape {tables[key].shape}, expected {shape}")
        if not np.all(np.isfinite(tables[key])):
            raise SweepError(f"{origin}: {key} holds a non-finite value")
    if len(lengths) == 0 or len(np.unique(lengths)) != len(lengths):
        raise SweepError(f"{origin}: lengths {lengths} are empty or repeated")


def length_index(lengths_um, length_um):
    lengths_um = np.asarray(lengths_um, float)
    matches = np.flatnonzero(np.abs(lengths_um - length_um) <= 1e-6 * max(length_um, 1e-3))
    if len(matches) != 1:
        available = ", ".join(f"{value:g}" for value in lengths_um)
        raise ValueError(f"no table for L = {length_um:g} um (tables hold {available})")
    return int(matches[0])


def strong_branch(gm_id):
    """Return the indices of the falling tail of gm/ID, which ends at the top of the sweep."""
    gm_id = np.asarray(gm_id, float)
    start = len(gm_id) - 1
    while start > 0 and gm_id[start - 1] > gm_id[start]:
        start -= 1
    if len(gm_id) - start < 2:
        raise ValueError("gm/ID does not fall at the top of the sweep, so it cannot be inverted")
    return np.arange(start, len(gm_id))


def at_gmid(gm_id, values, target):
    """Interpolate a table row at one gm/ID on the branch above the peak."""
    gm_id = np.asarray(gm_id, float)
    branch = strong_branch(gm_id)
    if not gm_id[branch[-1]] <= target <= gm_id[branch[0]]:
        raise ValueError(f"gm/ID = {target:g} lies outside {gm_id[branch[-1]]:.3g} "
                         f"to {gm_id[branch[0]]:.3g}")
    # np.interp needs a rising abscissa, so walk the branch backwards
    return float(np.interp(target, gm_id[branch][::-1], np.asarray(values, float)[branch][::-1]))


def lookup(tables, length_um, gmid, drain_current):
    if not drain_current > 0.0:
        raise ValueError(f"drain current must be positive, got {drain_current}")
    row = length_index(tables["lengths_um"], length_um)
    gm_id = tables["gm_id"][row]
    id_w = at_gmid(gm_id, tables["id_w"][row], gmid)
    gm_gds = at_gmid(gm_id, tables["gm_gds"][row], gmid)
    gm = gmid * drain_current
    return {
        "w_um": drain_current / id_w,
        "vgs": at_gmid(gm_id, tables["vgs"], gmid),
        "gm": gm,
        "gds": gm / gm_gds,
        "id_w": id_w,
        "gm_gds": gm_gds,
    }


def length_tag(length_um):
    return f"l{length_um:g}".replace(".", "p")


def write_run(folder, device, length_um):
    folder.mkdir(parents=True, exist_ok=True)
    for name in SWEEP_FILES.values():
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=KIT / "osdi"))

    # Mirror the PMOS bench about the supply so both devices sweep |VGS| upward
    if device == "nmos":
        source, drain_source, gate_source = 0.0, "vd d s 0", "vgs g s 0"
    else:
        source, drain_source, gate_source = VDD, "vd s d 0", "vgs s g 0"
    deck = DECK.format(
        device=device, length=f"{length_um:g}", width=f"{WIDTH_UM:g}", models=KIT / "models",
        source=source, drain_source=drain_source, gate_source=gate_source,
        vds_low=VDS - VDS_DELTA / 2, vds_mid=VDS, vds_high=VDS + VDS_DELTA / 2,
        vgs_stop=VDD, vgs_step=VGS_STEP, **SWEEP_FILES)
    (folder / "deck.sp").write_text(deck)


def run_ngspice(folder):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SweepError("ngspice is not on the PATH")
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SweepError(f"ngspice failed in {folder} (exit {result.returncode}), see ngspice.log")

    # Reject a sweep point that ngspice could only reach through a transient start
    text = (folder / "ngspice.log").read_text(errors="replace")
    for marker in ("Transient op", "Error", "error:"):
        if marker in text:
            raise SweepError(f"ngspice reported {marker!r} in {folder / 'ngspice.log'}")


def sweep_device(device, run_root):
    grid = vgs_grid()
    rows = {key: [] for key in ("id_w", "gm_id", "gm_gds")}
    for length_um in LENGTHS_UM:
        folder = run_root / f"{device}_{length_tag(length_um)}"
        print(f"  {device} L = {length_um:g} um in {folder}", flush=True)
        write_run(folder, device, length_um)
        run_ngspice(folder)
        currents = {key: read_sweep(folder / name, grid) for key, name in SWEEP_FILES.items()}
        table = build_table(grid, currents["low"], currents["mid"], currents["high"],
                            WIDTH_UM, VDS_DELTA)
        for key in rows:
            rows[key].append(table[key])
    tables = {key: np.array(value) for key, value in rows.items()}
    tables.update(lengths_um=np.array(LENGTHS_UM), width_um=np.array(WIDTH_UM),
                  vds=np.array(VDS), vgs=grid)
    check_tables(tables, device)
    return tables


def summary(all_tables):
    lines = ["Generated by sizing/gmid.py from ngspice sweeps (tt, 27 C, VDS = 0.6 V, VSB = 0,",
             f"W = {WIDTH_UM:g} um). PMOS voltages and currents are magnitudes.", ""]
    heading = ["device", "L um", "peak gm/ID"]
    heading += [f"ID/W A/um @{value:g}" for value in SUMMARY_GMID]
    heading += ["gm/gds @12", "VGS V @15"]
    lines.append("  ".join(f"{text:>15}" for text in heading))
    for device, tables in all_tables.items():
        for row, length_um in enumerate(tables["lengths_um"]):
            gm_id = tables["gm_id"][row]
            peak = gm_id[strong_branch(gm_id)[0]]
            cells = [device, f"{length_um:g}", f"{peak:.1f}"]
            for target in SUMMARY_GMID:
                cells.append(format_optional(gm_id, tables["id_w"][row], target, "{:.3e}"))
            cells.append(format_optional(gm_id, tables["gm_gds"][row], 12.0, "{:.1f}"))
            cells.append(format_optional(gm_id, tables["vgs"], 15.0, "{:.3f}"))
            lines.append("  ".join(f"{text:>15}" for text in cells))
    return "\n".join(lines) + "\n"


def format_optional(gm_id, values, target, pattern):
    """Format one table entry, or a dash where gm/ID never reaches the target."""
    if target > np.max(gm_id):
        return "-"
    return pattern.format(at_gmid(gm_id, values, target))


def plot(all_tables, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(9.0, 3.8))
    styles = {"nmos": "-", "pmos": "--"}
    colours = plt.cm.viridis(np.linspace(0.0, 0.85, len(LENGTHS_UM)))
    for device, tables in all_tables.items():
        for row, length_um in enumerate(tables["lengths_um"]):
            gm_id = tables["gm_id"][row]
            branch = strong_branch(gm_id)
            label = f"{device} {length_um:g} um"
            left.semilogx(tables["id_w"][row], gm_id, styles[device], color=colours[row],
                          label=label, linewidth=1.2)
            right.semilogy(gm_id[branch], tables["gm_gds"][row][branch], styles[device],
                           color=colours[row], linewidth=1.2)

    left.set_xlabel("ID/W (A/um)")
    left.set_ylabel("gm/ID (1/V)")
    left.set_xlim(1e-10, 1e-3)
    left.set_ylim(0.0, 35.0)
    left.grid(True, which="both", alpha=0.3)
    left.legend(fontsize=6, ncol=2)
    right.set_xlabel("gm/ID (1/V)")
    right.set_ylabel("gm/gds")
    right.set_xlim(0.0, 30.0)
    right.grid(True, which="both", alpha=0.3)
    figure.suptitle(f"sg13_lv MOS, tt 27 C, VDS = {VDS:g} V, solid NMOS, dashed PMOS", fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90, metadata={"Software": "sizing/gmid.py",
                                           "Description": "Generated by sizing/gmid.py"})
    plt.close(figure)


def command_build(arguments):
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    all_tables = {}
    for device in DEVICES:
        print(f"Sweeping {device}", flush=True)
        all_tables[device] = sweep_device(device, out / "run")
        table_path = out / f"gmid_{device}.npz"
        save_tables(table_path, all_tables[device])
        print(f"  wrote {table_path}", flush=True)

    text = summary(all_tables)
    (out / "gmid.txt").write_text(text)
    print(f"Wrote {out / 'gmid.txt'}")
    print(text, end="")

    plot_path = Path(arguments.plot)
    plot(all_tables, plot_path)
    print(f"Wrote {plot_path}")
    return 0


def command_lookup(arguments):
    tables = load_tables(Path(arguments.tables) / f"gmid_{arguments.device}.npz")
    point = lookup(tables, arguments.l, arguments.gmid, arguments.id)
    print(f"{arguments.device} L = {arguments.l:g} um, gm/ID = {arguments.gmid:g} /V, "
          f"ID = {arguments.id:.4g} A")
    print(f"  W   = {point['w_um']:.3f} um")
    print(f"  VGS = {point['vgs']:.4f} V")
    print(f"  gm  = {point['gm']:.4e} S")
    print(f"  gds = {point['gds']:.4e} S  (gm/gds = {point['gm_gds']:.1f})")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of sg13_lv_nmos and sg13_lv_pmos")
    commands = parser.add_subparsers(dest="command", required=True)

    build = commands.add_parser("build", help="run the ngspice sweeps and write the tables")
    build.add_argument("--out", default="build/sizing")
    build.add_argument("--plot", default=str(REPO / "doc" / "plots" / "gmid.png"))
    build.set_defaults(handler=command_build)

    find = commands.add_parser("lookup", help="size one device from the tables")
    find.add_argument("device", choices=DEVICES)
    find.add_argument("--l", type=float, required=True, help="length in um")
    find.add_argument("--gmid", type=float, required=True, help="gm/ID in 1/V")
    find.add_argument("--id", type=float, required=True, help="drain current in A")
    find.add_argument("--tables", default="build/sizing")
    find.set_defaults(handler=command_lookup)

    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (SweepError, ValueError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
