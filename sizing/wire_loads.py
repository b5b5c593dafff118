#!/usr/bin/env python3
"""Top-level wiring capacitance of the drawn amplifier"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from layout.illa_amp import NETS  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build/extracted"
RECORD = "doc/runs/top_wiring.txt"
TOP = "illa_amp"
CONFIGS = {"illa_amp": "signoff/illa_top.toml", "illa_ota": "signoff/illa_core.toml", "illa_cmfb": "signoff/illa_core.toml",
           "illa_bias": "signoff/illa_blocks.toml", "illa_network": "signoff/illa_blocks.toml"}
CAPACITOR = re.compile(r"^Cw\S*\s+(?P<a>\S+)\s+(?P<b>\S+)\s+(?P<value>\S+)\s*$")


class WiringError(Exception):
    pass


def progress(message):
    print(f"wire-loads: {message}", file=sys.stderr, flush=True)


def net_capacitance(text):
    """Wiring capacitance on each net of an extracted netlist: every Cw element that touches it, in farads."""
    total = {}
    found = 0
    for line in text.splitlines():
        if not line.startswith("Cw"):
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise WiringError(f"unread capacitor line {line!r}")
        try:
            value = float(match["value"])
        except ValueError:
            raise WiringError(f"unread capacitor value in {line!r}") from None
        if value < 0:
            raise WiringError(f"negative capacitance in {line!r}")
        found += 1
        for net in {match["a"], match["b"]}:
            total[net] = total.get(net, 0.0) + value
    if not found:
        raise WiringError("no wiring capacitors in the netlist")
    return total


def top_level(top, blocks, nets=NETS):
    """Capacitance of each top-level net less what its blocks' own extractions put on their ports."""
    found = {}
    for block, ports in nets.items():
        if block not in blocks:
            raise WiringError(f"no extraction of {block}")
        for port, net in ports.items():
            found.setdefault(net, top.get(net, 0.0))
            found[net] -= blocks[block].get(port, 0.0)
    for net, value in found.items():
        if net not in top:
            raise WiringError(f"the top cell's extraction has no net {net}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record the top-level wiring capacitance of illa_amp.")
    parser.add_argument("--record", default=RECORD)
    args = parser.parse_args(argv)

    # Extract the top cell and each block
    for cell, config in CONFIGS.items():
        progress(f"signoff extract {config} {cell}")
        subprocess.run(["signoff", "extract", config, cell], cwd=ROOT, check=True, capture_output=True)
    read = {cell: net_capacitance((EXTRACTED / f"{cell}.spice").read_text()) for cell in CONFIGS}
    loads = top_level(read[TOP], {cell: read[cell] for cell in NETS})

    lines = ["Top-level wiring capacitance of the drawn ILLA amplifier", "",
             "Written by make top-wiring (python3 sizing/wire_loads.py). Each figure is the capacitance that",
             "Magic's extraction of the whole top cell (signoff extract signoff/illa_top.toml illa_amp) puts on",
             "a net, less what the extractions of its blocks alone put on their ports, so it holds the risers,",
             "their vias and their coupling to the blocks below. Coupling to another net counts in full on both.",
             "", "  net          fF"]
    lines += [f"  {net:10s} {value * 1e15:6.1f}" for net, value in sorted(loads.items())]
    (ROOT / args.record).write_text("\n".join(lines) + "\n")
    progress(f"wrote {args.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
