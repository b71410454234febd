"""Whole-circuit testbench runner."""

import os
import re
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

from ratedcoil import netlist, whole_post
from ratedcoil.waveform import WaveformError, read_raw

ROOT = Path(__file__).resolve().parents[1]
SETTLE_DECK = ROOT / "benches/whole_settle.sp"
RUN_DECK = ROOT / "benches/whole_run.sp"
TOP_LEVEL = ROOT / "spice/ratedcoil_frontend.spice"
BENCH_CIRCUIT = ROOT / "benches/whole_circuit.spice"
DUT_NETS = "coil_a coil_b vrect vdd18 vref data rst_n clk_carrier clk_bit 0".split()
# Restart well before the release, so that the step from the default to the tight
# tolerances (about 0.03% on the reader envelope, decaying in about 40 us) has
# died out before the envelope's scatter is read.
RESTART = 0.72e-3
WAVES = ["v(coil_a)", "v(coil_b)", "v(reader)", "v(vrect)", "v(vdd18)", "v(clk_carrier)", "v(xdut.mod)",
         "v(rst_n)", "v(data)", "v(clk_bit)"]
# first guess of the front end's current in the tank law at a 3.5 V coil peak,
# and its change up to 5.0 V, against temperature, read from the calibrated
# settles at each corner
GUESS_TEMPERATURES = [-40, 27, 85]
GUESS_CURRENT_UA = [6.0, 8.8, 13.7]
GUESS_RISE_UA = [-0.2, 0.45, 1.15]
COIL_CURRENTS = {"il1": "i(l.xcoil.l1)", "il2": "i(l.xcoil.l2)"}
DEVICE_NODE = re.compile(r"#[ds]?body\)$")
LOG_ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                        r"unable to open|undefined parameter|too (few|many) parameters", re.I | re.M)


class BenchError(Exception):
    """A run that failed or whose output cannot be read."""


def compose(deck, header, cells, extra):
    """A runnable deck: the deck's title, the models and cells, its body, then extra lines."""
    lines = deck.read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([lines[0], f".include {header}", f".include {cells}", *body, *extra, ".end", ""])


def simulate(folder, name, text):
    """Run one deck in folder with ngspice, and return its log."""
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    print(f"whole: running {name}.sp", flush=True)
    started = clock.monotonic()
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    print(f"whole: {name}.sp took {(clock.monotonic() - started) / 60:.1f} minutes", flush=True)
    if done.returncode != 0 or LOG_ERRORS.search(text):
        found = LOG_ERRORS.search(text)
        raise BenchError(f"{name}.sp failed (exit {done.returncode}): "
                         f"{found.group(0).strip() if found else 'see ' + str(log)}")
    return text


def logged(text, name):
    """The last value that a log prints as 'name = number'."""
    values = re.findall(rf"(?m)^{name} = (\S+)", text)
    if not values:
        raise BenchError(f"the log prints no {name}")
    return float(values[-1])


def first_guess_ua(coil_peak, temperature):
    """The front end's current that the calibration's first settle assumes, in uA."""
    current = np.interp(temperature, GUESS_TEMPERATURES, GUESS_CURRENT_UA)
    return current + (coil_peak - 3.5) / 1.5 * np.interp(temperature, GUESS_TEMPERATURES, GUESS_RISE_UA)


def source_nodes(text):
    """Nodes that the top level's voltage sources drive, in lower case, ground left out."""
    nodes, depth = set(), 0
    for line in netlist.logical_lines(text.lower()):
        words = line.split()
        if words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif depth == 0 and words[0].startswith("v") and len(words) > 2:
            nodes.update(word for word in words[1:3] if word not in ("0", "gnd"))
    return nodes


def state_lines(settle, restart, driven=()):
    """.ic lines and inductor currents of the settled state at the last point at or before restart.

    Nodes in driven are left out, because KLU refuses an .ic on a node that an
    ideal source drives, and the source sets it anyway.
    """
    time = settle["time"]
    index = int(np.searchsorted(time, restart, side="right")) - 1
    if index < 1:
        raise BenchError(f"the settle has no point before {restart:g} s")
    nodes = [name for name in settle if name.startswith("v(") and not DEVICE_NODE.search(name)
             and name[2:-1] not in driven]
    lines = [f".ic {name}={settle[name][index]:.9g}" for name in nodes]
    currents = {key: float(settle[vector][index]) for key, vector in COIL_CURRENTS.items()}
    return time[index], lines, currents


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        coil_peak, load_ua = float(os.environ["SIGNOFF_COIL_PEAK"]), float(os.environ["SIGNOFF_LOAD_UA"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"whole: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"whole: a condition is not a number ({error})", file=sys.stderr)
        return 1
    conditions = [f".param coil_peak={coil_peak:g} load_ua={load_ua:g}"]
    guess = [f".param cal_quiescent_ua={first_guess_ua(coil_peak, temperature):.3g}"]

    try:
        # settle from zero field, logic in reset
        log = simulate(folder, "settle", compose(SETTLE_DECK, header, cells, conditions + guess))
        coupling, settle_peak = logged(log, "coupling_k"), logged(log, "coil_peak_settle_v")
        settle = read_raw(folder / "settle.raw")
        driven = source_nodes(BENCH_CIRCUIT.read_text())
        restart, initial, currents = state_lines(settle, RESTART, driven)

        # run the logic from the settled state at the tight tolerances
        devices = netlist.read_devices([cells, TOP_LEVEL], "ratedcoil_frontend", "xdut", DUT_NETS)
        stress_nodes = sorted({f"v({net})" for device in devices
                               for net in (device.drain, device.gate, device.source, device.body) if net != "0"})
        saves = [f".save {' '.join(WAVES)}"] + [f".save {node}" for node in stress_nodes]
        restart_params = [f".param kc={coupling:.9g} tshift={restart:.12g} il1={currents['il1']:.9g} "
                          f"il2={currents['il2']:.9g}"]
        simulate(folder, "run", compose(RUN_DECK, header, cells, conditions + restart_params + initial + saves))
        run = read_raw(folder / "run.raw")

        values = whole_post.figures(settle, run, restart, devices, log_to=sys.stdout)
        whole_post.write_table(folder / "whole.dat", settle, run, restart, WAVES)
        for raw in ("settle.raw", "run.raw"):
            (folder / raw).unlink()
    except (BenchError, WaveformError, ValueError, OSError) as error:
        print(f"whole: {error}", file=sys.stderr)
        return 1

    values = {"coil_target_v": coil_peak, "coupling_k": coupling, "coil_peak_settle_v": settle_peak, **values}
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
