"""Block figures for the behavioural model, simulated at the bench's own corner."""

import math
import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

from seiro import model, noise, rawfile

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# deck of each block run and the figures its log must give
DECKS = {
    "ota": "ota.sp",
    "cds": "cds.sp",
    "noise": "noise.sp",
    "comparator": "model_comparator.sp",
    "heat": "dac_tran.sp",
}
OTA_FIGURES = model.OTA_FIGURES
CDS_FIGURES = ["gain", "drift_uv_per_clock"]
NOISE_SPECTRUM = "noise_spectrum.raw"
# heat per one-bit and the one-bit's net charge into the pixel, as the dac_tran deck names them
HEAT_FIGURES = {"heat_fj": "dac_energy_fj", "heat_charge_fc": "dac_charge_fc"}

# comparator ramp of model_comparator.sp
RAMP_SPAN = 10e-3
RAMP_CLOCKS = 100
PERIOD = 200e-9
DECISION = 90e-9
BIT_SAMPLE = 180e-9

# A failed measure is left to the figures, which must then be missing.
ERRORS = re.compile(r"^\s*(error|fatal)\b(?!: measure)|simulation interrupted due to error|timestep too small|simulation\(s\) aborted|"
                    r"unable to find definition|unable to open|no such command|too (few|many) parameters",
                    re.IGNORECASE | re.MULTILINE)


class BlockError(RuntimeError):
    pass


def netlist_cells(netlist_text):
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.IGNORECASE | re.MULTILINE)}


def prepare(name, deck_text, header, netlist, cells):
    """A bench deck made to run on the corner's header and the netlist that signoff built.

    Includes of cells that the netlist holds are dropped, because the netlist may carry their
    extraction; wrappers that it does not hold (int1, int2) are included from ip/.
    """
    lines = deck_text.split("\n")
    body = []
    for line in lines[1:]:
        found = re.match(r"^\s*\.include\s+\S*?ip/(\w+)\.spice\s*$", line, re.IGNORECASE)
        if not found:
            body.append(line)
        elif found[1].lower() not in cells:
            body.append(f".include {ROOT / 'ip' / (found[1] + '.spice')}")
    head = [f"SEIRO model block run {name}", f"* from {lines[0].lstrip('* ')}",
            f".include {header}", f".include {netlist}", ".options num_threads=1"]
    return "\n".join(head + body) + "\n"


def run_decks(decks, folder, jobs):
    """Runs each deck in its own folder, at most jobs at a time. Returns the log texts and the CPU seconds."""
    waiting = list(decks)
    running = {}
    logs, cpu, failed = {}, {}, []
    while waiting or running:
        while waiting and len(running) < max(1, jobs):
            name = waiting.pop(0)
            where = folder / name
            where.mkdir(parents=True, exist_ok=True)
            for old in where.glob("*.raw"):
                old.unlink()
            (where / "run.sp").write_text(decks[name])
            log = open(where / "run.log", "w")
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=where, stdout=log, stderr=subprocess.STDOUT)
            running[process.pid] = (name, log)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        name, log = running.pop(pid)
        log.close()
        cpu[name] = usage.ru_utime + usage.ru_stime
        text = (folder / name / "run.log").read_text(errors="replace")
        logs[name] = text
        problem = ERRORS.search(text)
        if os.waitstatus_to_exitcode(status) != 0 or problem:
            failed.append(f"{name} ({problem[0].strip() if problem else 'exit code'})")
    if failed:
        raise BlockError(f"block runs failed: {', '.join(failed)}; see their run.log under {folder}")
    return logs, cpu


def figures(text, names):
    """The named 'name = number' lines of a log, each present once and finite."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BlockError(f"the log gives {len(found)} lines of {name}, not one")
        try:
            value = float(found[0])
        except ValueError:
            raise BlockError(f"{name} = {found[0]} is not a number") from None
        if not math.isfinite(value):
            raise BlockError(f"{name} = {found[0]} is not finite")
        values[name] = value
    return values


def comparator_thresholds(vectors):
    """Offset and hysteresis, in volts, from the ramp up and down of model_comparator.sp.

    The threshold of each ramp is taken halfway between the last decision of the old state and
    the first of the new. Hysteresis is the rising threshold less the falling one, so a latch
    that keeps its state has a positive figure and one that tends to toggle a negative one.
    """
    try:
        time_axis, y = vectors["time"], vectors["v(y)"]
        signal = vectors["v(inps)"] - vectors["v(inns)"]
    except KeyError as error:
        raise BlockError(f"comparator run lacks {error}") from None
    clocks = 2 * RAMP_CLOCKS
    if time_axis[-1] < (clocks - 1) * PERIOD + BIT_SAMPLE:
        raise BlockError("comparator run ends before its last decision")
    index = range(clocks)
    high = max(y) / 2
    bits = [bool(np.interp(k * PERIOD + BIT_SAMPLE, time_axis, y) > high) for k in index]
    level = [float(np.interp(k * PERIOD + DECISION, time_axis, signal)) for k in index]
    rising, falling = bits[:RAMP_CLOCKS], bits[RAMP_CLOCKS:]
    if rising[0] or not rising[-1] or not falling[0] or falling[-1]:
        raise BlockError("comparator ramps do not start and end beyond its threshold")
    up = rising.index(True)
    down = RAMP_CLOCKS + falling.index(False)
    threshold_up = (level[up - 1] + level[up]) / 2
    threshold_down = (level[down - 1] + level[down]) / 2
    return (threshold_up + threshold_down) / 2, threshold_up - threshold_down


def without_noise_analysis(deck_text):
    """The noise deck with its .noise analysis cut out, keeping the AC runs that measure the capacitances."""
    lines = deck_text.split("\n")
    starts = [index for index, line in enumerate(lines) if line.lower().startswith("noise ")]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == f"write {NOISE_SPECTRUM}"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise BlockError(f"{DECKS['noise']} has no single noise analysis ending in 'write {NOISE_SPECTRUM}'")
    return "\n".join(lines[:starts[0]] + lines[ends[0] + 1:])


def simulate(env, folder, jobs=2, noise_free=False):
    """Runs the block decks at the corner in env and returns every model parameter they give.

    With noise_free, only what model.Loop(noise=False) reads is simulated: no .noise analysis and
    no dac_tran deck.
    """
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        if key not in env:
            raise BlockError(f"{key} is not set; run this through signoff")
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    cells = netlist_cells(Path(netlist).read_text(errors="replace"))
    decks = {name: prepare(name, (BENCHES / deck).read_text(), header, netlist, cells) for name, deck in DECKS.items()}

    if noise_free:
        del decks["heat"]
        decks["noise"] = without_noise_analysis(decks["noise"])
    else:
        # heat per one-bit at the pixel's working point, where the model needs it
        default = ".param word = 15 rpix = 100k"
        if decks["heat"].count(default) != 1:
            raise BlockError(f"{DECKS['heat']} has no line '{default}' to set the working point in")
        decks["heat"] = decks["heat"].replace(default, f".param word = {model.WORD} rpix = {model.working_resistance():.6g}")
    folder = Path(folder)
    started = time.monotonic()
    logs, cpu = run_decks(decks, folder, jobs)

    found = {}
    try:
        found.update(figures(logs["ota"], OTA_FIGURES))
        cds = figures(logs["cds"], CDS_FIGURES)
        if not noise_free:
            heat = figures(logs["heat"], list(HEAT_FIGURES.values()))
            found.update({name: heat[printed] for name, printed in HEAT_FIGURES.items()})
    except BlockError as error:
        raise BlockError(f"{error} ({folder})") from None
    if not cds["gain"] > 0.125:
        raise BlockError(f"the first integrator's gain of {cds['gain']:g} is below a quarter of its design value")
    found["cds_gain"] = cds["gain"]
    found["int1_offset_mv"] = cds["drift_uv_per_clock"] * 1e-3 / cds["gain"]

    try:
        capacitance = noise.read_capacitances(logs["noise"])
        if not noise_free:
            frequency, density = noise.read_spectrum(folder / "noise" / NOISE_SPECTRUM)
            terms = noise.estimate(frequency, density, capacitance, float(env["SIGNOFF_TEMP"]) + 273.15)
            found.update({name: float(value) for name, value in terms.items()})
    except noise.NoiseError as error:
        raise BlockError(f"noise: {error}") from None
    for name in ("cs", "cwp", "cst", "ci", "summing"):
        found[f"{name}_ff"] = capacitance[name] * 1e15

    try:
        offset, hysteresis = comparator_thresholds(rawfile.read(folder / "comparator" / "comparator.raw"))
    except (OSError, rawfile.RawFileError) as error:
        raise BlockError(f"comparator: {error}") from None
    found["cmp_offset_mv"] = offset * 1e3
    found["cmp_hysteresis_mv"] = hysteresis * 1e3

    for name, value in found.items():
        if not math.isfinite(value):
            raise BlockError(f"{name} is not finite")
    found["block_cpu_s"] = sum(cpu.values())
    found["block_wall_s"] = time.monotonic() - started
    return found
