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
DUT_NETS = "coil_a coil_b vrect vdd18 vref data rst_n clk_carrier clk_bit 0".split()
WAVES = ["v(coil_a)", "v(coil_b)", "v(reader)", "v(vrect)", "v(vdd18)", "v(clk_carrier)", "v(xdut.mod)",
         "v(rst_n)", "v(data)", "v(clk_bit)"]
# first guess of the front end's current in the tank law at a 3.5 V coil peak,
# and its change up to 5.0 V, against temperature, read from the calibrated
# couplings of settles at each corner (3.5 V and 0 uA, 5.0 V and 0 uA; at
# slow_cold 5.0 V and 20 uA less 1.13 times the load)
GUESS_TEMPERATURES = [-40, 27, 85]
GUESS_CURRENT_UA = [6.2, 8.8, 12.2]
GUESS_RISE_UA = [-0.85, -0.15, -0.05]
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
        # calibrate the coupling at the default tolerances, logic in reset
        log = simulate(folder, "settle", compose(SETTLE_DECK, header, cells, conditions + guess))
        coupling, settle_peak = logged(log, "coupling_k"), logged(log, "coil_peak_settle_v")

        # run from zero field at the tight tolerances
        devices = netlist.read_devices([cells, TOP_LEVEL], "ratedcoil_frontend", "xdut", DUT_NETS)
        stress_nodes = sorted({f"v({net})" for device in devices
                               for net in (device.drain, device.gate, device.source, device.body) if net != "0"})
        saves = [f".save {' '.join(WAVES)}"] + [f".save {node}" for node in stress_nodes]
        coupled = [f".param kc={coupling:.9g}"]
        simulate(folder, "run", compose(RUN_DECK, header, cells, conditions + coupled + saves))
        run = read_raw(folder / "run.raw")

        values = whole_post.figures(run, devices, log_to=sys.stdout)
        whole_post.write_table(folder / "whole.dat", run, WAVES)
        (folder / "run.raw").unlink()
    except (BenchError, WaveformError, ValueError, OSError) as error:
        print(f"whole: {error}", file=sys.stderr)
        return 1

    values = {"coil_target_v": coil_peak, "coupling_k": coupling, "coil_peak_settle_v": settle_peak, **values}
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
