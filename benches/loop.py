#!/usr/bin/env python3
"""Whole-circuit loop bench: five ngspice runs of the SEIRO macro side by side, from a supply ramp."""

import argparse
import os
import re
import subprocess
import sys
import time as wallclock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from seiro import bistmeasure as bm  # noqa: E402
from seiro import blocks  # noqa: E402
from seiro import loopmeasure as lm  # noqa: E402
from seiro import model  # noqa: E402
from seiro import rawfile  # noqa: E402

PERIOD = 200e-9
RAMP = 1e-6
STARTUP_CLOCKS = 12
SETTLE_CLOCKS = 32
COUNT_CLOCKS = 256
BIT_SAMPLE = 150e-9
CM_TOLERANCE = 0.05
PHASE_ENDS = (85e-9, 185e-9)

# Time-step control sets most of a run's cost, so chgtol, vntol and abstol are loosened here
# and the densities are checked against REFERENCE runs (--reference), which keep the default
# tolerances. chgtol=3e-13 collapsed the time step in runs A and D.
OPTIONS = "reltol=3e-4 chgtol=1e-13 vntol=3e-5 abstol=3e-10 klu"
MAX_STEP = "5n"

# A run that still stops is made again with the same options and a shorter maximum step, which
# moves every time point at about the first run's cost, and only then at reltol 1e-4, which costs
# several times more.
RETRIES = [(OPTIONS, "4n"), ("reltol=1e-4 chgtol=1e-13 vntol=3e-5 abstol=3e-10 klu", MAX_STEP)]
REFERENCE = "reltol=1e-4"
R_PIXEL = 1e5
PROGRESS_CLOCKS = 20

# signal and working point in volts differential, test step, and the on-chip carrier (carrier_ext low)
# or a static one (carrier_ext high); the carrier pin is held at 0 in every run
RUNS = {
    "a": dict(signal=0.25, working_point=0.0, step=False, internal_carrier=True),
    "b": dict(signal=0.25, working_point=0.0, step=True, internal_carrier=True),
    "c": dict(signal=-0.5, working_point=0.0, step=False, internal_carrier=False),
    "d": dict(signal=0.3, working_point=0.8, step=False, internal_carrier=False),
}

DECK = (ROOT / "benches" / "loop.sp").read_text()

# Breakpoints every 2 ns from 138 to 154 ns, where carosc's ramp trips at every corner and
# crossing, in the runs that use it. Without them a run took 5 ns steps along the ramp, stepped
# into the trip and stopped there with 'timestep too small'. Breakpoints every 0.5 ns cost a
# quarter more time points than these.
CARRIER_GRID = """vgrid_carrier grid_carrier 0 pwl(0 0 138n 0 140n 1 142n 0 144n 1 146n 0 148n 1 150n 0 152n 1 154n 0 200n 0) r=0
rgrid_carrier grid_carrier 0 1meg
"""

# Run E: the test logic drives test_step and counts bs_core through d_cosim, one segment a side
BIST_RUN = dict(signal=0.25, working_point=0.0, step=False, internal_carrier=False)
BIST_SETTLE = 32
BIST_COUNT = 64
BIST_RESET_RELEASE = 1.1e-6
BIST_CLOCKS = STARTUP_CLOCKS + 2 * (BIST_SETTLE + BIST_COUNT) + 12
BIST_OUTPUTS = ["pass", "done"] + [f"base{bit}" for bit in reversed(range(BIST_COUNT.bit_length()))] + \
    [f"step{bit}" for bit in reversed(range(BIST_COUNT.bit_length()))]


def build_deck(name, settings, env, clocks, options, max_step=MAX_STEP):
    vdd = float(env["SIGNOFF_VDD"])
    vdd_core = float(env["SIGNOFF_VDD_CORE"])
    vcm = vdd / 2
    step_time = (STARTUP_CLOCKS * PERIOD) + BIT_SAMPLE
    if settings["step"]:
        step = f"pwl(0 0 {step_time:.4g} 0 {step_time + 1e-9:.4g} {vdd_core})"
    else:
        step = "0"
    # carrier_ext rises with the supplies where the carrier stays static
    carrier_ext = "0" if settings["internal_carrier"] else f"pwl(0 0 {RAMP} {vdd_core})"
    carrier_grid = CARRIER_GRID if settings["internal_carrier"] else ""
    return DECK.format(
        name=name.upper(), header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], root=ROOT,
        options=options, max_step=max_step, ramp=RAMP, vdd=vdd, vdd_core=vdd_core, vcm=vcm, vrefp=vcm + 0.5, vrefn=vcm - 0.5,
        inp=vcm + settings["signal"] / 2, inn=vcm - settings["signal"] / 2,
        wpp=vcm + settings["working_point"] / 2, wpn=vcm - settings["working_point"] / 2,
        carrier_ext=carrier_ext, carrier_grid=carrier_grid, step=step, rpix=R_PIXEL, tstop=f"{clocks * PERIOD:.6g}",
        every=f"{PROGRESS_CLOCKS * PERIOD:.6g}")


def build_bist_deck(env, clocks, options, max_step, folder):
    """Run E's deck: the loop deck with the BIST, compiled for Icarus, in place of the test_step source."""
    vdd_core = float(env["SIGNOFF_VDD_CORE"])
    image = folder / "bist.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", f"-Pbist.SETTLE={BIST_SETTLE}", f"-Pbist.COUNT={BIST_COUNT}", "-Pbist.SEGMENTS=1",
               "-o", str(image), str(ROOT / "rtl" / "bist.sv")]
    try:
        compiled = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        sys.exit(f"loop: cannot run iverilog for run e: {error}")
    if compiled.returncode != 0:
        sys.exit(f"loop: the BIST did not compile for run e:\n{compiled.stderr}")

    # Bridges add 1 ns, so reset and test change 50 ns away from the 150 ns clock edge.
    test_time = STARTUP_CLOCKS * PERIOD + 50e-9
    outputs = " ".join(f"bist_{name}" for name in BIST_OUTPUTS)
    nodes = " ".join(f"e_{name}" for name in BIST_OUTPUTS)
    logic = f"""* test logic in Icarus through d_cosim, clocked at the core level rising at 150 ns
vbist_clock bist_clock_a 0 pulse(0 {vdd_core} 150n 1n 1n 99n 200n)
vbist_reset bist_reset_a 0 pwl(0 0 {BIST_RESET_RELEASE:.4g} 0 {BIST_RESET_RELEASE + 1e-9:.4g} {vdd_core})
vbist_test bist_test_a 0 pwl(0 0 {test_time:.4g} 0 {test_time + 1e-9:.4g} {vdd_core})
abist_in [bist_clock_a bist_reset_a bist_test_a bs_core] [bist_clock bist_reset bist_test bist_bs] bist_in
.model bist_in adc_bridge(in_low={vdd_core / 2} in_high={vdd_core / 2})
abist [bist_clock bist_reset bist_test bist_bs] [bist_test_step {outputs}] bist_logic
.model bist_logic d_cosim simulation="ivlng" sim_args=["bist.vvp"]
abist_out [bist_test_step {outputs}] [step_s {nodes}] bist_out
.model bist_out dac_bridge(out_low=0 out_high={vdd_core} t_rise=1n t_fall=1n)
.save v(step_s) v(bs_core) {" ".join(f"v({node})" for node in nodes.split())}
"""
    deck = build_deck("e", BIST_RUN, env, clocks, options, max_step)
    source = "vstep_s step_s 0 0\n"
    if deck.count(source) != 1:
        sys.exit("loop: run e cannot find the test_step source in benches/loop.sp")
    return deck.replace(source, logic)


def measure_bist(folder, env, clocks):
    """Run E's figures: the BIST's counts against the ones of bs at the same clocks."""
    vdd = float(env["SIGNOFF_VDD"])
    core_threshold = float(env["SIGNOFF_VDD_CORE"]) / 2
    data = rawfile.read(folder / "run_e" / "run.raw")
    time = data["time"]
    width = BIST_COUNT.bit_length()

    def final(name):
        return bm.word([data[f"v(e_{name})"][-1]], core_threshold)

    def count(side):
        return bm.word([data[f"v(e_{side}{bit})"][-1] for bit in reversed(range(width))], core_threshold)

    if not final("done"):
        raise bm.BistMeasureError(f"run e: done did not rise within {clocks} clocks")
    step_rise = bm.first_rise(time, data["v(step_s)"], core_threshold)
    base_clocks, step_clocks = bm.counted_clocks(step_rise, PERIOD, BIT_SAMPLE, BIST_SETTLE, BIST_COUNT)
    if step_clocks.stop > clocks:
        raise bm.BistMeasureError("run e: the step side's counted clocks are not all in the run")
    done_clock = int(bm.first_rise(time, data["v(e_done)"], core_threshold) // PERIOD)

    # At a DC input bs repeats every few clocks, so a window shifted by whole clocks would count
    # the same. The clock at which done rises checks the window's place instead.
    bits = lm.sample_bits(time, data["v(bs)"], vdd / 2, PERIOD, BIT_SAMPLE, clocks)
    expected = {"base": int(np.sum(bits[base_clocks.start:base_clocks.stop])),
                "step": int(np.sum(bits[step_clocks.start:step_clocks.stop]))}
    counted = {side: count(side) for side in ("base", "step")}

    for side in ("base", "step"):
        print(f"bist_count_{side} = {counted[side]}")
        print(f"bs_count_{side} = {expected[side]}")
    print(f"bist_difference = {counted['step'] - counted['base']}")
    print(f"bist_pass = {final('pass')}")
    print(f"# run e: base side counted over clocks {base_clocks.start} to {base_clocks.stop - 1}, "
          f"step side over {step_clocks.start} to {step_clocks.stop - 1}, done at clock {done_clock}")
    print(f"bist_count_errors = {sum(counted[side] != expected[side] for side in counted)}")
    print(f"bist_sequence_errors = {int(done_clock != step_clocks.stop - 1)}")

    # Cwp's crossed-reference select, driven by the BIST, as in run B
    edges, errors = select_edges(data, vdd)
    print(f"bist_ts_select_edges = {edges}")
    print(f"bist_ts_select_errors = {errors}")


def select_edges(data, vdd):
    """Edges of Cwp's crossed-reference select, and those away from a phi2d edge, where it may move."""
    level = (data["v(xdut.tp)"] > vdd / 2).astype(int)
    change = np.nonzero(np.diff(level))[0]
    phase = np.mod(data["time"][change], PERIOD)
    rising = np.diff(level)[change] > 0
    early_or_late = np.where(rising, (phase < 99e-9) | (phase > 112e-9), (phase < 193e-9) & (phase > 12e-9))
    return len(change), int(np.sum(early_or_late))


class Run:
    def __init__(self, name, env, clocks, folder, options, max_step=MAX_STEP):
        self.name = name
        self.options = options
        self.max_step = max_step
        self.folder = folder / f"run_{name}"
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "run.raw").unlink(missing_ok=True)
        if name == "e":
            deck = build_bist_deck(env, clocks, options, max_step, self.folder)
        else:
            deck = build_deck(name, RUNS[name], env, clocks, options, max_step)
        (self.folder / "run.sp").write_text(deck)
        self.log = open(self.folder / "run.log", "w")
        self.process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=self.folder,
                                        stdout=self.log, stderr=subprocess.STDOUT)
        self.reached = 0.0

    def cpu_so_far(self):
        try:
            fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
            return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
        except (OSError, IndexError, ValueError):
            return float("nan")

    def progress(self):
        """The last mark the run printed, or None when it has not passed a new one."""
        text = (self.folder / "run.log").read_text(errors="replace")
        marks = re.findall(r"condition met: stop\s+when time > ([-+0-9.eE]+)", text)
        if not marks or float(marks[-1]) <= self.reached:
            return None
        self.reached = float(marks[-1])
        return self.reached

    def finished_whole(self, status, tstop):
        self.log.close()
        if os.waitstatus_to_exitcode(status) != 0:
            return False
        if "simulation(s) aborted" in (self.folder / "run.log").read_text(errors="replace").lower():
            return False
        try:
            time = rawfile.read(self.folder / "run.raw")["time"]
        except (OSError, rawfile.RawFileError, KeyError):
            return False
        return len(time) > 1 and time[-1] >= tstop * (1 - 1e-9)


def run_all(names, env, clocks, folder, options, retries):
    """Runs side by side; returns CPU seconds, the options each finished with, and the failed runs."""
    runs = {name: Run(name, env, clocks[name], folder, options) for name in names}
    attempts = {name: 0 for name in names}
    cpu = {name: 0.0 for name in names}
    failed = []
    pending = {run.process.pid: name for name, run in runs.items()}
    while pending:
        pid, status, usage = os.wait4(-1, os.WNOHANG)
        if pid == 0:
            for name in sorted(pending.values()):
                reached = runs[name].progress()
                if reached is not None:
                    clock = round(reached / PERIOD)
                    rate = (cpu[name] + runs[name].cpu_so_far()) / clock
                    print(f"# run {name}: clock {clock} of {clocks[name]}, {rate:.2f} s of CPU a clock so far",
                          flush=True)
            wallclock.sleep(5)
            continue
        if pid not in pending:
            continue
        name = pending.pop(pid)
        run = runs[name]
        cpu[name] += usage.ru_utime + usage.ru_stime
        whole = run.finished_whole(status, clocks[name] * PERIOD)
        log_text = (run.folder / "run.log").read_text(errors="replace").lower()
        if not whole and "timestep too small" in log_text and attempts[name] < len(retries):
            retry_options, retry_step = retries[attempts[name]]
            attempts[name] += 1
            (run.folder / "run.log").rename(run.folder / f"run.stopped{attempts[name]}.log")
            print(f"# run {name}: timestep too small, made again with {retry_options}, maximum step {retry_step}",
                  flush=True)
            runs[name] = Run(name, env, clocks[name], folder, retry_options, retry_step)
            pending[runs[name].process.pid] = name
        elif not whole:
            failed.append(name)
        else:
            print(f"# run {name}: finished, {cpu[name] / clocks[name]:.2f} s of CPU a clock", flush=True)
    return cpu, {name: f"{run.options}, maximum step {run.max_step}" for name, run in runs.items()}, \
        {name: attempts[name] for name in names}, failed


def density_gap(env, folder, results, clocks):
    """Model against runs A, C and D over the counted window, from the run's own states at its first clock."""
    # The model runs without its noise: ngspice's transient makes no device noise, so a noisy model
    # would differ from the transistors by its noise alone, and this row compares the loop's errors.
    figures = blocks.simulate(env, folder / "model_blocks", jobs=2, noise_free=True)
    loop = model.Loop(figures, noise=False)
    vdd = float(env["SIGNOFF_VDD"])
    first = STARTUP_CLOCKS + SETTLE_CLOCKS
    instant = first * PERIOD + PHASE_ENDS[0]
    gaps = []
    for name in ("a", "c", "d"):
        data = results[name]
        time = data["time"]
        bits = lm.sample_bits(time, data["v(bs)"], vdd / 2, PERIOD, BIT_SAMPLE, clocks)
        v1, v2 = (float(np.interp(instant, time, data[f"v(xdut.{net}p)"] - data[f"v(xdut.{net}n)"]))
                  for net in ("o1", "o2"))
        signal = RUNS[name]["signal"] + model.WORKING_POINT_GAIN * RUNS[name]["working_point"]
        predicted, _, _ = loop.run(np.full(COUNT_CLOCKS, signal), v1, v2, bits[first - 1])
        density = float(np.mean(predicted))
        print(f"model_density_{name} = {density:.5f}")
        gaps.append(abs(density - lm.ones_density(bits, first, COUNT_CLOCKS)))
    print(f"density_gap = {max(gaps):.5f}")
    print(f"model_block_cpu_s = {figures['block_cpu_s']:.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", help="runs to make, from a, b, c, d, e (default all; a to d with --reference)")
    parser.add_argument("--clocks", type=int, help="clocks of every run (default: run E its own, the others 300)")
    parser.add_argument("--measure-only", action="store_true", help="measure the runs already in SIGNOFF_DIR")
    parser.add_argument("--reference", action="store_true",
                        help=f"run at {REFERENCE} with no retry, to check the deck's options")
    parser.add_argument("--options", help="deck options in place of the bench's own, with no retry")
    args = parser.parse_args()

    env = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDD_CORE"):
        if key not in env:
            sys.exit(f"loop: {key} is not set; run this through signoff")
    if args.runs is None:
        args.runs = "a,b,c,d" if args.reference else "a,b,c,d,e"
    names = [name.strip() for name in args.runs.split(",") if name.strip()]
    if not names or any(name not in RUNS and name != "e" for name in names):
        sys.exit(f"loop: runs must be taken from {', '.join(RUNS)}, e")
    clocks = {name: args.clocks or (BIST_CLOCKS if name == "e" else STARTUP_CLOCKS + SETTLE_CLOCKS + COUNT_CLOCKS)
              for name in names}

    folder = Path(env["SIGNOFF_DIR"])
    started = wallclock.monotonic()
    if not args.measure_only:
        if args.reference:
            options, retries = REFERENCE, []
        elif args.options:
            options, retries = args.options, []
        else:
            options, retries = OPTIONS, RETRIES
        print(f"# {len(names)} runs of {', '.join(str(clocks[name]) for name in names)} clocks with options {options}, "
              f"maximum step {MAX_STEP}", flush=True)
        cpu, finished_with, attempts, failed = run_all(names, env, clocks, folder, options, retries)
        for name in names:
            print(f"cpu_s_per_clock_{name} = {cpu[name] / clocks[name]:.3f}")
            print(f"# run {name} finished with options {finished_with[name]}")
        print(f"loop_retries = {sum(attempts.values())}")
        print(f"# wall time {wallclock.monotonic() - started:.0f} s")
        if failed:
            sys.exit(f"loop: ngspice failed in run(s) {', '.join(failed)}; see run_*/run.log")

    if "e" in names:
        measure_bist(folder, env, clocks["e"])
        names.remove("e")
        if not names:
            return
    args.clocks = clocks[names[0]]

    count_start = STARTUP_CLOCKS + SETTLE_CLOCKS
    if args.clocks < count_start + COUNT_CLOCKS:
        print(f"# {args.clocks} clocks are too few to count densities; CPU figures only")
        return

    vdd = float(env["SIGNOFF_VDD"])
    vcm = vdd / 2
    t0 = count_start * PERIOD
    t1 = (count_start + COUNT_CLOCKS) * PERIOD
    density = {}
    ones = {}
    results = {}
    for name in names:
        data = rawfile.read(folder / f"run_{name}" / "run.raw")
        time = data["time"]
        bits = lm.sample_bits(time, data["v(bs)"], vdd / 2, PERIOD, BIT_SAMPLE, args.clocks)
        density[name] = lm.ones_density(bits, count_start, COUNT_CLOCKS)
        ones[name] = int(np.sum(bits[count_start:count_start + COUNT_CLOCKS]))
        print(f"density_{name} = {density[name]:.5f}")
        print(f"ones_{name} = {ones[name]}")
        results[name] = data

    ideal = {name: lm.ideal_density(RUNS[name]["signal"], RUNS[name]["working_point"])
             for name in names if not RUNS[name]["step"]}
    for name, value in ideal.items():
        print(f"ideal_density_{name} = {value:.5f}")
    error, worst = lm.worst_error({name: density[name] for name in ideal}, ideal)
    print(f"density_error = {error:.5f}")
    print(f"# worst density error in run {worst}")

    if "a" in results and "b" in results:
        print(f"density_shift = {density['b'] - density['a']:.5f}")

        heat = {}
        for name in ("a", "b"):
            data = results[name]
            resistance = R_PIXEL * (1 - 0.02 * data["v(dtemp)"])
            joule = data["v(pix)"] ** 2 / resistance
            heat[name] = lm.energy_per_one(data["time"], joule, t0, t1, ones[name])
        print(f"heat_fj = {heat['a'] * 1e15:.2f}")
        print(f"heat_fj_step = {heat['b'] * 1e15:.2f}")
        print(f"heat_mismatch_pct = {lm.relative_difference_pct(heat['a'], heat['b']):.3f}")

        # Cwp's crossed-reference select may move only with phi2d (design review, row 8)
        edges, errors = select_edges(results["b"], vdd)
        print(f"ts_select_edges = {edges}")
        print(f"ts_select_errors = {errors}")

    if "a" in results:
        data = results["a"]
        time = data["time"]
        supply = sum(data[f"v({node})"] * -data[f"i({source})"]
                     for node, source in (("avdd", "vavdd"), ("dvdd", "vdvdd"), ("hvdd", "vhvdd"),
                                          ("vdd_core", "vcore")))
        delivered = data["v(heat)"] * data["i(vheat_i)"]
        power = lm.mean_value(time, supply, t0, t1) - lm.mean_value(time, delivered, t0, t1)
        print(f"power_mw = {power * 1e3:.4f}")
        print(f"heat_power_uw = {lm.mean_value(time, delivered, t0, t1) * 1e6:.4f}")

        # Common modes are taken at the end of each phase, where the next stage samples them;
        # the switching edges in between kick them by up to 0.2 V for a few ns.
        instants = np.sort(np.concatenate([np.arange(args.clocks) * PERIOD + offset for offset in PHASE_ENDS]))
        modes = [np.interp(instants, time, (data[f"v(xdut.{net}p)"] + data[f"v(xdut.{net}n)"]) / 2)
                 for net in ("o1", "o2")]
        startup = lm.settling_time(instants, modes, vcm, CM_TOLERANCE)
        print(f"startup_us = {startup * 1e6:.3f}")

    if all(name in results for name in ("a", "c", "d")):
        density_gap(env, folder, results, args.clocks)

    # Swing of the integrator states, taken where they have settled (design review, row 1); the switching
    # edge at the start of phi1 kicks int1 for about 1 ns, and that peak is printed apart.
    for net, figure in (("o1", "int1"), ("o2", "int2")):
        settled = []
        instantaneous = []
        for name in names:
            data = results[name]
            instants = np.sort(np.concatenate([np.arange(count_start, count_start + COUNT_CLOCKS) * PERIOD + offset
                                               for offset in PHASE_ENDS]))
            traces = [np.interp(instants, data["time"], data[f"v(xdut.{net}{side})"]) for side in "pn"]
            settled.append(lm.peak_excursion(instants, traces, vcm, instants[0], instants[-1]))
            instantaneous.append(lm.peak_excursion(data["time"], [data[f"v(xdut.{net}{side})"] for side in "pn"],
                                                   vcm, t0, t1))
        print(f"{figure}_peak_v = {max(settled):.4f}")
        print(f"{figure}_edge_peak_v = {max(instantaneous):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (lm.MeasureError, bm.BistMeasureError, rawfile.RawFileError, blocks.BlockError, model.ModelError,
            KeyError) as error:
        sys.exit(f"loop: {error}")
