#!/usr/bin/env python3
"""Whole-circuit loop bench: four ngspice runs of the SEIRO macro side by side, from a supply ramp."""

import argparse
import os
import subprocess
import sys
import time as wallclock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from seiro import loopmeasure as lm  # noqa: E402
from seiro import rawfile  # noqa: E402

PERIOD = 200e-9
RAMP = 1e-6
STARTUP_CLOCKS = 12
SETTLE_CLOCKS = 32
COUNT_CLOCKS = 256
BIT_SAMPLE = 150e-9
CM_TOLERANCE = 0.05
PHASE_ENDS = (85e-9, 185e-9)

# At 1e-3 two of four 313-clock runs stopped with 'timestep too small' just after phi1 fell,
# and at 1e-4 a clock costs twice the CPU of 3e-4. A run that still stops is made again at 1e-4.
RELTOL = 3e-4
RELTOL_RETRY = 1e-4
R_PIXEL = 1e5

# signal and working point in volts differential, test step, carrier
RUNS = {
    "a": dict(signal=0.25, working_point=0.0, step=False, carrier=True),
    "b": dict(signal=0.25, working_point=0.0, step=True, carrier=True),
    "c": dict(signal=-0.5, working_point=0.0, step=False, carrier=False),
    "d": dict(signal=0.3, working_point=0.8, step=False, carrier=False),
}

DECK = """SEIRO loop run {name}
.include {header}
.include {netlist}
.include {root}/ip/int1.spice
.include {root}/ip/int2.spice
.include {root}/ip/seiro.spice

* reltol {reltol}: see RELTOL in the bench script
.options reltol={reltol}

* supplies and references ramp up together from 0 V
vavdd avdd 0 pwl(0 0 {ramp} {vdd})
vdvdd dvdd 0 pwl(0 0 {ramp} {vdd})
vhvdd hvdd 0 pwl(0 0 {ramp} {vdd})
vcore vdd_core 0 pwl(0 0 {ramp} {vdd_core})
vcm_s vcm_s 0 pwl(0 0 {ramp} {vcm})
rcm vcm_s vcm 10
ccm vcm 0 1n
vrefp_s vrefp_s 0 pwl(0 0 {ramp} {vrefp})
rrefp vrefp_s vrefp 10
crefp vrefp 0 1n
vrefn_s vrefn_s 0 pwl(0 0 {ramp} {vrefn})
rrefn vrefn_s vrefn 10
crefn vrefn 0 1n
iibias 0 ibias pwl(0 0 {ramp} 10u)

* signal and working-point inputs through 1 kohm
vinp_s inp_s 0 pwl(0 0 {ramp} {inp})
rinp inp_s inp 1k
vinn_s inn_s 0 pwl(0 0 {ramp} {inn})
rinn inn_s inn 1k
vwpp_s wpp_s 0 pwl(0 0 {ramp} {wpp})
rwpp wpp_s wpp 1k
vwpn_s wpn_s 0 pwl(0 0 {ramp} {wpn})
rwpn wpn_s wpn 1k

* clocks, 1 ns edges through 50 ohm
vphi1_s phi1_s 0 pulse(0 {vdd} 0 1n 1n 89n 200n)
rphi1 phi1_s phi1 50
vphi1d_s phi1d_s 0 pulse(0 {vdd} 0 1n 1n 93n 200n)
rphi1d phi1d_s phi1d 50
vphi2_s phi2_s 0 pulse(0 {vdd} 100n 1n 1n 89n 200n)
rphi2 phi2_s phi2 50
vphi2d_s phi2d_s 0 pulse(0 {vdd} 100n 1n 1n 93n 200n)
rphi2d phi2d_s phi2d 50
vcarrier_s carrier_s 0 {carrier}
rcarrier carrier_s carrier 50

* core-domain controls
vword word_s 0 pwl(0 0 {ramp} {vdd_core})
rword0 word_s word0 50
rword1 word_s word1 50
rword2 word_s word2 50
rword3 word_s word3 50
vstep_s step_s 0 {step}
rstep step_s test_step 50
cbs_core bs_core 0 20f

* macro
xdut avdd dvdd hvdd vdd_core 0 ibias vcm vrefp vrefn inp inn wpp wpn
+ phi1 phi1d phi2 phi2d carrier word0 word1 word2 word3 test_step bs bs_core heat seiro
cbs bs 0 200f

* bench pixel: 10 pF coupling, 0.5 pF node, R_B 100 kohm at 300 K with TCR -2 %/K
* The thermal node holds the rise above 300 K in volts, G = 5e-8 W/K, C = G x 7 ms.
vheat_i heat heat_c 0
ccouple heat_c pix 10p
cpix pix 0 0.5p
bpix pix 0 i=v(pix)/({rpix}*(1-0.02*v(dtemp)))
bjoule 0 dtemp i=v(pix)*v(pix)/({rpix}*(1-0.02*v(dtemp)))
rtherm dtemp 0 2e7
ctherm dtemp 0 3.5e-10

.save v(bs) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(vcm) v(pix) v(dtemp) v(heat)
+ v(xdut.tp) i(vavdd) i(vdvdd) i(vhvdd) i(vcore) i(vheat_i) v(avdd) v(dvdd) v(hvdd) v(vdd_core)
.tran 1n {tstop} 0 5n uic

.control
run
write run.raw
.endc
.end
"""


def build_deck(name, settings, env, clocks, reltol):
    vdd = float(env["SIGNOFF_VDD"])
    vdd_core = float(env["SIGNOFF_VDD_CORE"])
    vcm = vdd / 2
    step_time = (STARTUP_CLOCKS * PERIOD) + BIT_SAMPLE
    if settings["step"]:
        step = f"pwl(0 0 {step_time:.4g} 0 {step_time + 1e-9:.4g} {vdd_core})"
    else:
        step = "0"
    carrier = f"pulse(0 {vdd} 100n 1n 1n 44n 200n)" if settings["carrier"] else "0"
    return DECK.format(
        name=name.upper(), header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], root=ROOT,
        ramp=RAMP, vdd=vdd, vdd_core=vdd_core, vcm=vcm, vrefp=vcm + 0.5, vrefn=vcm - 0.5,
        inp=vcm + settings["signal"] / 2, inn=vcm - settings["signal"] / 2,
        wpp=vcm + settings["working_point"] / 2, wpn=vcm - settings["working_point"] / 2,
        carrier=carrier, step=step, rpix=R_PIXEL, tstop=clocks * PERIOD, reltol=reltol)


def start(name, env, clocks, folder, reltol):
    run_folder = folder / f"run_{name}"
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "run.raw").unlink(missing_ok=True)
    (run_folder / "run.sp").write_text(build_deck(name, RUNS[name], env, clocks, reltol))
    log = open(run_folder / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run_folder, stdout=log, stderr=subprocess.STDOUT), log


def run_all(names, env, clocks, folder):
    """Runs side by side; returns CPU seconds, the reltol each finished at, and the failed runs."""
    jobs = {name: start(name, env, clocks, folder, RELTOL) for name in names}
    reltol = {name: RELTOL for name in names}
    cpu = {name: 0.0 for name in names}
    failed = []
    pending = {job.pid: name for name, (job, _) in jobs.items()}
    while pending:
        pid, status, usage = os.wait4(-1, 0)
        if pid not in pending:
            continue
        name = pending.pop(pid)
        jobs[name][1].close()
        cpu[name] += usage.ru_utime + usage.ru_stime
        run_folder = folder / f"run_{name}"
        log_text = (run_folder / "run.log").read_text(errors="replace").lower()
        broken = os.waitstatus_to_exitcode(status) != 0 or "simulation(s) aborted" in log_text \
            or "simulation interrupted" in log_text or not (run_folder / "run.raw").exists()
        if broken and "timestep too small" in log_text and reltol[name] != RELTOL_RETRY:
            (run_folder / "run.log").rename(run_folder / f"run.reltol{reltol[name]:g}.log")
            reltol[name] = RELTOL_RETRY
            jobs[name] = start(name, env, clocks, folder, RELTOL_RETRY)
            pending[jobs[name][0].pid] = name
        elif broken:
            failed.append(name)
    return cpu, reltol, failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="a,b,c,d", help="runs to make, from a, b, c, d")
    parser.add_argument("--clocks", type=int, default=STARTUP_CLOCKS + SETTLE_CLOCKS + COUNT_CLOCKS)
    parser.add_argument("--measure-only", action="store_true", help="measure the runs already in SIGNOFF_DIR")
    args = parser.parse_args()

    env = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDD_CORE"):
        if key not in env:
            sys.exit(f"loop: {key} is not set; run this through signoff")
    names = [name.strip() for name in args.runs.split(",") if name.strip()]
    if not names or any(name not in RUNS for name in names):
        sys.exit(f"loop: runs must be taken from {', '.join(RUNS)}")

    folder = Path(env["SIGNOFF_DIR"])
    started = wallclock.monotonic()
    if not args.measure_only:
        cpu, reltol, failed = run_all(names, env, args.clocks, folder)
        for name in names:
            print(f"cpu_s_per_clock_{name} = {cpu[name] / args.clocks:.3f}")
            print(f"# run {name} finished at reltol {reltol[name]:g}")
        print(f"# wall time {wallclock.monotonic() - started:.0f} s for {args.clocks} clocks")
        if failed:
            sys.exit(f"loop: ngspice failed in run(s) {', '.join(failed)}; see run_*/run.log")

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

        # Cwp's crossed-reference select may move only with phi2d (finding 8)
        data = results["b"]
        level = (data["v(xdut.tp)"] > vdd / 2).astype(int)
        change = np.nonzero(np.diff(level))[0]
        phase = np.mod(data["time"][change], PERIOD)
        rising = np.diff(level)[change] > 0
        early_or_late = np.where(rising, (phase < 99e-9) | (phase > 112e-9), (phase < 193e-9) & (phase > 12e-9))
        print(f"ts_select_edges = {len(change)}")
        print(f"ts_select_errors = {int(np.sum(early_or_late))}")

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

    # Swing of the integrator states, taken where they have settled (finding 1); the switching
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
    except (lm.MeasureError, rawfile.RawFileError, KeyError) as error:
        sys.exit(f"loop: {error}")
