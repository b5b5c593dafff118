#!/usr/bin/env python3
"""ILLA model bench"""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import fit  # noqa: E402

OSDI_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
MODEL_OSDI = ROOT / "build/model/illa_amp.osdi"

# Injection span of the DC sweep at the 0 dB step, and the output span of the cubic fit
SWEEP_V = 0.6
CUBIC_SPAN_V = 0.5
NOISE_UNIT = 1e-9

NETWORK_DECK = """\
ILLA model fit, string segments and switch
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}

* 0.1 V either side of 0.7 V across each string, 0 dB tap on
vip inp 0 0.8
von out_n 0 0.6
vin inn 0 0.8
vop out_p 0 0.6
vs0 s0 0 {{vdd}}
rs0 s0 sel0 1k
rs6 sel6 0 1k
rs12 sel12 0 1k
iin 0 in_p dc 0
xnet vdd 0 inp inn out_p out_n in_p in_n sel0 sel6 sel12 illa_network

.control
op
wrdata strings.txt v(inp) v(xnet.tp12) v(xnet.tp6) v(xnet.tp0) v(out_n) i(vip) v(inn) v(xnet.tn12) v(xnet.tn6) v(xnet.tn0) v(out_p) i(vin)
alter iin dc = 10u
op
wrdata switch.txt v(in_p) v(xnet.tp0)
.endc
.end
"""

OPEN_DECK = """\
ILLA model fit, OTA open loop
.include {header}
.include {netlist}
.param acmag=0 amp=0 freq=1e6
.include benches/illa_open.spi

.control
op
wrdata supply.txt v(outp) v(outn) v(vcm) i(vdd)

* differential injection at the gates
alter vip ac = 0.5
alter vin ac = -0.5
ac dec 40 10 2g
let loop = (v(outp)-v(outn))/(v(gp)-v(gn))
let magnitude = mag(loop)
let phase = 180/pi*cph(loop)
wrdata openloop.txt magnitude phase

* DC transfer through both swing limits
alter vip ac = 0
alter vin ac = 0
dc vip -{sweep} {sweep} 0.005
let gates = v(gp)-v(gn)
wrdata transfer.txt gates v(outp) v(outn)
.endc
.end
"""

STEP_DECK = """\
ILLA model fit, step gains of the {what}
.include {header}
{cells}
.param acmag=1 amp=0 freq=1e6 g0=1 g6=0 g12=0
vdd vdd 0 {{vdd}}
.include benches/illa_env.spi
.include benches/illa_sel.spi

.control
ac lin 1 100k 100k
let gain = mag(v(outp)-v(outn))
wrdata gain0.txt gain
alterparam g0=0
alterparam g6=1
reset
ac lin 1 100k 100k
let gain = mag(v(outp)-v(outn))
wrdata gain6.txt gain
alterparam g6=0
alterparam g12=1
reset
ac dec 20 100k 1g
let gain = mag(v(outp)-v(outn))
wrdata gain12.txt gain

* vsp alone drives the input, so inoise is referred to the differential input
alter vsn ac = 0
noise v(outp,outn) vsp lin 1 1meg 1meg
setplot noise1
let density = inoise_spectrum
wrdata noise.txt density
.endc
.end
"""

MODEL_CELL = """\
{card}
.subckt illa_amp vdd vss inp inn outp outn vcm sel0 sel6 sel12
namp vdd vss inp inn outp outn vcm sel0 sel6 sel12 illa_model
.ends illa_amp
"""


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise fit.FitError(f"{name} is not set")
    return value


def write_spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        lines.append(f"osdi {OSDI_DIR / (name + '.osdi')}")
    if not MODEL_OSDI.is_file():
        raise fit.FitError(f"{MODEL_OSDI}: no such file (make model)")
    lines.append(f"osdi {MODEL_OSDI}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, name, text, outputs):
    progress(f"running {name}.sp")
    fit.simulate(folder, name, text, outputs)


def read_steps(folder):
    """Step gains in dB at 100 kHz, and the 12 dB step's -3 dB bandwidth."""
    gains = {}
    for step in fit.STEPS:
        frequency, (magnitude,) = fit.read_columns(folder / f"{step}.txt", 1)
        if frequency[0] != 1e5:
            raise fit.FitError(f"{step}.txt starts at {frequency[0]:g} Hz, expected 100 kHz")
        gains[step] = 20 * math.log10(magnitude[0])
    frequency, (magnitude,) = fit.read_columns(folder / "gain12.txt", 1, min_rows=2)
    bandwidth = fit.edge_3db(frequency, magnitude)
    _, (density,) = fit.read_columns(folder / "noise.txt", 1)
    return gains, bandwidth, float(density[0])


def fit_blocks(folder, header, netlist):
    """Model parameters from the blocks' own simulations."""
    parameters = {}

    # Strings and switch
    simulate(folder, "network", NETWORK_DECK.format(header=header, netlist=netlist), ["strings.txt", "switch.txt"])
    values = fit.read_point(folder / "strings.txt", 12)
    string_p = fit.segment_resistances(-values[5], values[0:5])
    string_n = fit.segment_resistances(-values[11], values[6:11])
    for index in range(4):
        parameters[f"rp{index + 1}"] = string_p[index]
        parameters[f"rn{index + 1}"] = string_n[index]
    gate, tap = fit.read_point(folder / "switch.txt", 2)
    parameters["ron"] = (gate - tap) / 10e-6
    if not parameters["ron"] > 0:
        raise fit.FitError(f"switch resistance {parameters['ron']:g} ohm is not positive")

    # OTA open loop
    simulate(
        folder,
        "open",
        OPEN_DECK.format(header=header, netlist=netlist, sweep=SWEEP_V),
        ["supply.txt", "openloop.txt", "transfer.txt"],
    )
    out_p, out_n, vcm, supply_current = fit.read_point(folder / "supply.txt", 4)
    parameters["dvcm"] = (out_p + out_n) / 2 - vcm
    parameters["idd"] = -supply_current
    frequency, (magnitude, phase) = fit.read_columns(folder / "openloop.txt", 2, min_rows=3)
    poles = fit.two_pole(frequency, magnitude, phase)
    parameters.update(a0=poles["a0"], gbw=poles["gbw"], fp2=poles["fp2"])
    _, (gates, sweep_p, sweep_n) = fit.read_columns(folder / "transfer.txt", 3, min_rows=8)
    parameters.update(fit.swing_and_cubic(gates, sweep_p, sweep_n, CUBIC_SPAN_V))
    return parameters


def model_steps(folder, header, parameters, name):
    cells = MODEL_CELL.format(card=fit.model_card(parameters))
    text = STEP_DECK.format(what="model", header=header, cells=cells)
    simulate(folder, name, text, [f"{step}.txt" for step in fit.STEPS] + ["noise.txt"])
    return read_steps(folder)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/model_bench")
    folder.mkdir(parents=True, exist_ok=True)
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    write_spiceinit(folder)

    # Fit the blocks
    parameters = fit_blocks(folder, header, netlist)
    progress("fitted " + ", ".join(f"{key}={value:.5g}" for key, value in parameters.items()))

    # Step gains and noise of the transistors
    cells = f".include {netlist}\n.include circuit/illa_amp.spice"
    text = STEP_DECK.format(what="transistors", header=header, cells=cells)
    simulate(folder, "transistors", text, [f"{step}.txt" for step in fit.STEPS] + ["noise.txt"])
    transistor_gains, transistor_bandwidth, transistor_noise = read_steps(folder)

    # Fit the OTA noise density on the model
    quiet = dict(parameters, en=0.0)
    _, _, floor = model_steps(folder, header, quiet, "model_quiet")
    _, _, with_unit = model_steps(folder, header, dict(parameters, en=NOISE_UNIT), "model_unit")
    parameters["en"] = fit.noise_density(transistor_noise, floor, with_unit, NOISE_UNIT)

    # Run the fitted model
    model_gains, model_bandwidth, model_noise = model_steps(folder, header, parameters, "model")
    (folder / "illa_model.card").write_text(fit.model_card(parameters))
    error, step = fit.worst_error(model_gains, transistor_gains)
    progress(f"worst step {step}")

    for step in fit.STEPS:
        print(f"transistor_{step}_db = {transistor_gains[step]:.6f}")
        print(f"model_{step}_db = {model_gains[step]:.6f}")
    print(f"transistor_bw12_mhz = {transistor_bandwidth / 1e6:.4f}")
    print(f"model_bw12_mhz = {model_bandwidth / 1e6:.4f}")
    print(f"transistor_noise12_nv = {transistor_noise * 1e9:.4f}")
    print(f"model_noise12_nv = {model_noise * 1e9:.4f}")
    print(f"model_a0_db = {20 * math.log10(parameters['a0']):.3f}")
    print(f"model_gbw_mhz = {parameters['gbw'] / 1e6:.3f}")
    print(f"model_fp2_mhz = {parameters['fp2'] / 1e6:.3f}")
    print(f"model_en_nv = {parameters['en'] * 1e9:.4f}")
    print(f"model_dvcm_mv = {parameters['dvcm'] * 1e3:.4f}")
    print(f"model_vhigh_v = {parameters['vhigh']:.4f}")
    print(f"model_vlow_v = {parameters['vlow']:.4f}")
    for step, ratio in fit.step_ratios([parameters[f"rp{index}"] for index in range(1, 5)]).items():
        print(f"model_ratio_p_{step} = {ratio:.6f}")
    print(f"model_error_db = {error:.6f}")


if __name__ == "__main__":
    try:
        main()
    except fit.FitError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
