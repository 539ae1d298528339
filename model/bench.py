"""Model bench: block benches, the model, then the pulse deck"""

import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from benches import netlist
from .pulser import NS, Edge, ModelError, Parameters, Switch, reference

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "benches"
PULSE_DECK = ROOT / "benches" / "pulse.sp"
MEASURE = ROOT / "benches" / "measure.py"
TOP = ROOT / "cells" / "pulser.spice"
ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                        r"no such command|Unable to open input file|Undefined parameter|Too (few|many) parameters for subcircuit|"
                        r"IC on non-existent node", re.M)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)
KIT = re.compile(r"/libs\.tech/|/sky130_fd_pr/")


class BenchError(Exception):
    pass


def say(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def show(name, value):
    if value is None or not math.isfinite(value):
        raise BenchError(f"figure {name} is missing")
    print(f"{name} = {value:.6g}", flush=True)


# Decks

def inline(path, chain=()):
    """A deck's text with $ROOT filled in and the project's own includes read in place."""
    if path in chain:
        raise BenchError(f"{path} includes itself")
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), path.read_text())
    lines = []
    for line in text.split("\n"):
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if match and not KIT.search(match[1]):
            place = Path(match[1]) if Path(match[1]).is_absolute() else path.parent / match[1]
            lines += inline(place.resolve(), (*chain, path)).split("\n")
        else:
            lines.append(line)
    return "\n".join(lines)


def simulate(name, text, folder, extra=()):
    """Run a deck with the corner's header and netlist; return its log."""
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    title, _, body = text.partition("\n")
    includes = [f'.include "{header}"', f'.include "{cells}"', *(f'.include "{path}"' for path in extra)]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([title, *includes, body]))
    log = folder / f"{name}.log"
    begin = time.monotonic()
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, check=False)
    output = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {deck}; see {log}")
    if found := ERROR_LINE.search(output):
        line = output[found.start():].split("\n")[0].strip()
        raise BenchError(f"ngspice reported '{line}' on {deck}; see {log}")
    if found := FAILED_MEASURE.search(output):
        raise BenchError(f"a measure failed in {deck}: {found[0].strip()}")
    if "Transient op finished" in output:
        raise BenchError(f"the operating point of {deck} converged only through the transient fallback")
    say(f"ran {name} in {time.monotonic() - begin:.1f} s")
    return output


def run_block(name, folder, extra=()):
    return simulate(name, (DECKS / f"{name}.sp").read_text(), folder, extra)


def values(output, names):
    found = {name.lower(): float(value) for name, value in VALUE.findall(output)}
    missing = [name for name in names if name.lower() not in found or not math.isfinite(found[name.lower()])]
    if missing:
        raise BenchError(f"the log lacks {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def read_columns(path):
    """A wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    with open(path) as stream:
        names = stream.readline().split()
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as problem:
        raise BenchError(f"{path} is garbled: {problem}") from None
    if table.shape[1] != len(names) or len(table) < 2 or not np.all(np.isfinite(table)):
        raise BenchError(f"{path} is garbled")
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def sweep_axes(deck):
    """The two axes of a nested DC sweep, from the deck's dc line."""
    match = re.search(r"(?im)^dc\s+\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(\S+)\s+(\S+)\s+(\S+)", deck)
    if not match:
        raise BenchError("the deck has no nested dc sweep")
    start, stop, step, gate_start, gate_stop, gate_step = map(float, match.groups())
    count = round((stop - start) / step) + 1
    gate_count = round((gate_stop - gate_start) / gate_step) + 1
    return np.linspace(start, stop, count), np.linspace(gate_start, gate_stop, gate_count)


def read_table(name, folder):
    """A switch's current on the grid of its deck's sweep, node voltages as swept."""
    drain, gate = sweep_axes((DECKS / f"{name}_iv.sp").read_text())
    path = folder / f"{name}.dat"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    table = np.loadtxt(path, ndmin=2)
    if table.shape != (len(drain) * len(gate), 2) or not np.all(np.isfinite(table)):
        raise BenchError(f"{path} holds {table.shape[0]} rows, not {len(drain)} by {len(gate)}")
    if not np.allclose(table[:len(drain), 0], drain, atol=1e-6):
        raise BenchError(f"{path} does not follow its deck's sweep")
    return drain, gate, table[:, 1].reshape(len(gate), len(drain)).T


def switches(folder, vdd):
    """The switch tables, the chain and M2 turned to voltages from VDD."""
    for name in ("chain", "m1", "m2", "stack", "keeper"):
        run_block(f"{name}_iv", folder)
    tables = {}
    for name in ("chain", "m2"):
        node, gate, current = read_table(name, folder)
        tables[name] = Switch((vdd - node)[::-1], (vdd - gate)[::-1], current[::-1, ::-1])
    for name in ("m1", "stack", "keeper"):
        tables[name] = Switch(*read_table(name, folder))
    return tables


# Edges from the drive path

def crossings(time, wave, level):
    above = wave > level
    turns = np.flatnonzero(above[1:] != above[:-1]) + 1
    moments = time[turns - 1] + (level - wave[turns - 1]) * (time[turns] - time[turns - 1]) / (wave[turns] - wave[turns - 1])
    return moments, above[turns]


def crossing(time, wave, level, after, rising):
    moments, upward = crossings(time, wave, level)
    chosen = moments[(moments > after) & (upward == rising)]
    if not len(chosen):
        raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V after {after / NS:.1f} ns")
    return float(chosen[0])


def drive(folder, vdd):
    """Gate edges after the pins, and the drive path's energy, from one reference pulse."""
    run_block("drive", folder)
    columns = read_columns(folder / "drive.dat")
    need = ["time", "v(i1)", "v(i2)", "v(i3)", "v(g1)", "v(g2b)", "v(gpab)", "v(g3)", "v(setoff)", "v(vdd)", "v(vdd_lv)", "i(vdd)", "i(vlv)", "i(vcore)"]
    missing = [name for name in need if name not in columns]
    if missing:
        raise BenchError(f"drive.dat lacks {', '.join(missing)}")
    time_axis = columns["time"]
    half_lv = columns["v(vdd_lv)"][0] / 2
    pins = {
        "i1 rise": crossing(time_axis, columns["v(i1)"], half_lv, 0, True),
        "i2 rise": crossing(time_axis, columns["v(i2)"], half_lv, 0, True),
        "i3 rise": crossing(time_axis, columns["v(i3)"], half_lv, 0, True),
    }
    pins["i3 fall"] = crossing(time_axis, columns["v(i3)"], half_lv, pins["i3 rise"], False)

    def edge(gate, pin, rising):
        wave = columns[f"v({gate})"]
        centre = crossing(time_axis, wave, vdd / 2, pins[pin], rising)
        low = crossing(time_axis, wave, 0.1 * vdd if rising else 0.9 * vdd, pins[pin], rising)
        high = crossing(time_axis, wave, 0.9 * vdd if rising else 0.1 * vdd, pins[pin], rising)
        return Edge(centre - pins[pin], high - low)

    edges = {
        "gpab_on": edge("gpab", "i1 rise", False), "gpab_off": edge("gpab", "i2 rise", True),
        "g1_off": edge("g1", "i2 rise", False), "g2b_on": edge("g2b", "i2 rise", False),
        "g2b_off": edge("g2b", "i3 rise", True), "g1_on": edge("g1", "i3 rise", True),
        "g3_on": edge("g3", "i3 rise", True), "g3_off": edge("g3", "i3 fall", False),
        "setoff_off": edge("setoff", "i2 rise", False),
    }

    # Take idle power before the pulse and the pulse's own energy above it
    drive_power = -(columns["v(vdd)"] * columns["i(vdd)"] + columns["v(vdd_lv)"] * columns["i(vlv)"])
    core_power = -columns["v(vdd)"] * columns["i(vcore)"]
    quiet = (time_axis > 10 * NS) & (time_axis < pins["i1 rise"] - 5 * NS)
    busy = time_axis >= pins["i1 rise"] - 5 * NS
    if quiet.sum() < 2:
        raise BenchError("drive.dat has no quiet time before the pulse")
    drive_idle = float(np.mean(drive_power[quiet]))
    core_idle = float(np.mean(core_power[quiet]))
    span = time_axis[busy][-1] - time_axis[busy][0]
    drive_energy = float(np.trapezoid(drive_power[busy], time_axis[busy])) - drive_idle * span
    return edges, drive_energy, drive_idle + core_idle


# Capacitances from the netlist

def flying_capacitor(folder):
    """Cf from the netlist's MIM units and plain capacitors between CT and CB."""
    found = values(run_block("mim", folder), ["mim_area_ff_um2", "mim_bias_um"])
    area, bias = found["mim_area_ff_um2"] * 1e-15, found["mim_bias_um"]
    cells = netlist.subcircuits(Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace"))
    units, plain = netlist.flying_capacitor(cells)
    cf = plain + sum(count * area * (width + bias) * (length + bias) for (width, length), count in units.items())
    say(f"Cf: {sum(units.values()):g} MIM units and {plain * 1e12:.4g} pF of wiring between CT and CB")
    return cf, cells


def load_on_out(folder, cells):
    """OUT's load without Cf, CB's bottom plate, the latch's charge and the doubled-phase leakage."""
    (folder / "open.spice").write_text(netlist.without_flying_capacitor(cells, ["boot", "fls"]))
    found = values(run_block("load", folder, [folder / "open.spice"]), ["ctop_low_pf", "ctop_high_pf", "latch_pc", "cbot_pf", "leak_ua", "leak_us"])
    wiring = netlist.capacitance_on(netlist.subcircuits(TOP.read_text()), "pulser", "out")
    return (found["ctop_low_pf"] * 1e-12, found["ctop_high_pf"] * 1e-12, wiring, found["cbot_pf"] * 1e-12,
            found["latch_pc"] * 1e-12, found["leak_ua"] * 1e-6, found["leak_us"] * 1e-6)


def divider(folder):
    found = values(run_block("divider", folder), ["divider_k", "tap_injection_mv", "refs_injection_mv"])
    return found["divider_k"], found["tap_injection_mv"] * 1e-3, found["refs_injection_mv"] * 1e-3


def noise(folder):
    found = values(run_block("noise", folder), ["noise_uv_cm0p03", "noise_uv_cm0p66"])
    return max(found.values()) * 1e-6


def parameters(folder, vdd):
    cf, cells = flying_capacitor(folder)
    ctop_low, ctop_high, wiring, cbot, latch, leak, conductance = load_on_out(folder, cells)
    tables = switches(folder, vdd)
    edges, drive_energy, idle_power = drive(folder, vdd)
    k, tap, refs = divider(folder)
    return Parameters(vdd=vdd, cf=cf, ctop_low=ctop_low, ctop_high=ctop_high, c_wiring=wiring, cbot=cbot,
                      latch_charge=latch, leak=leak, leak_conductance=conductance, edges=edges, drive_energy=drive_energy, idle_power=idle_power,
                      divider_k=k, tap_injection=tap, refs_injection=refs, noise=noise(folder), **tables)


# The transistors' own pulse

def pulse(folder):
    text = inline(PULSE_DECK)
    place = folder / "pulse"
    simulate("pulse", text, place)
    done = subprocess.run([sys.executable, str(MEASURE), "pulse", str(place)], capture_output=True, text=True, check=False)
    (place / "measure.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"measure.py failed: {done.stderr.strip().splitlines()[-1] if done.stderr.strip() else done.returncode}")
    return values(done.stdout, ["peak_ratio", "supply_ratio", "rise_ns", "fall_ns", "energy_nj", "function_ok"])


def show_parameters(found):
    show("cf_pf", found.cf * 1e12)
    show("ctop_pf", (found.ctop_high + found.c_wiring + 2e-12) * 1e12)
    show("cbot_pf", found.cbot * 1e12)
    show("latch_charge_pc", found.latch_charge * 1e12)
    show("r_chain_ohm", found.on_resistance("chain"))
    show("r_m1_ohm", found.on_resistance("m1"))
    show("r_m2_ohm", found.on_resistance("m2"))
    show("r_stack_ohm", found.on_resistance("stack"))
    show("divider_k", found.divider_k)
    show("noise_uv", found.noise * 1e6)
    show("leak_ua", found.leak * 1e6)
    show("leak_us", found.leak_conductance * 1e6)


def main(arguments):
    blocks_only = arguments == ["--blocks"]
    if arguments and not blocks_only:
        say("usage: python3 -m model.bench [--blocks]")
        return 2
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            say(f"stopped: {name} is not set; run this through signoff")
            return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        begin = time.monotonic()
        found = parameters(folder / "blocks", vdd)
        record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "temp": os.environ.get("SIGNOFF_TEMP", ""),
                  "parameters": found.as_dict()}
        (folder / "parameters.json").write_text(json.dumps(record))
        say(f"block benches took {time.monotonic() - begin:.1f} s")
        if blocks_only:
            found.check(vdd)
            show_parameters(found)
            return 0

        model_begin = time.monotonic()
        model, _ = reference(found)
        say(f"model took {time.monotonic() - model_begin:.1f} s")

        sim = pulse(folder)
        if sim["function_ok"] != 1:
            say("the transistors' pulse misses a level (function_ok = 0)")
    except (BenchError, ModelError, netlist.NetlistError, OSError) as problem:
        say(f"stopped: {problem}")
        return 1

    # Print the model beside the transistors, then its parameters
    try:
        show("peak_err_pct", 100 * (model["peak"] - sim["peak_ratio"]) / sim["peak_ratio"])
        show("peak_model_ratio", model["peak"])
        show("peak_sim_ratio", sim["peak_ratio"])
        show("supply_model_ratio", model["supply"])
        show("supply_sim_ratio", sim["supply_ratio"])
        show("step_model_ns", model["step"] / NS)
        show("step_sim_ns", sim["rise_ns"])
        show("fall_model_ns", model["fall"] / NS)
        show("fall_sim_ns", sim["fall_ns"])
        show("energy_model_nj", model["energy"] * 1e9)
        show("energy_sim_nj", sim["energy_nj"])
        show_parameters(found)
    except BenchError as problem:
        say(f"stopped: {problem}")
        return 1
    say(f"done in {time.monotonic() - begin:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
