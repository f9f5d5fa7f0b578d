#!/usr/bin/env python3
"""converter bench: gonbeat_core in transistors with cal_ctrl co-simulated.

Five decks from benches/converter.sp run side by side, one ngspice thread
each (DR8: one 26 us deck costs about 2.6 hours of CPU): each resets,
calibrates and then holds one of -200, -100, 0, +100, +200 mV for 35 cycles.
All start from the same netlist, seed and schedule, so they calibrate alike;
the bench checks that they reached the same code and cycle count, and then
compares the five counts as one run would.

Run time: a corner costs about 6 hours of CPU (five decks of 11.8 us, about
70 minutes each on one thread). CI's 120 minutes hold one corner beside the
other benches, not three: with --run-at tt the bench runs the typical corner
and, at any other corner, says so and exits with an error, so that those
rows stay failing and listed in signoff/pending (never a pass). Set
GONBEAT_CONVERTER_ALL=1 to run it at every corner (make converter CORNER=..).

Figures:
cal_cycles      rising clock edges from reset release to DONE
cal_code, cal_err, cal_released (CAL low after DONE)
beat0_p_mhz     P half's beat during the 0 mV step, from its mixer edges
beat0_n_mhz     N half's beat, likewise
count_*         D = count(FD2, FD3) - count(FD0, FD1) over 32 cycles per step
count_step_min  least rise of D from one step to the next
power_uw        VDD power plus the magnitudes of the input and VCM sources'
                power, over the 0 mV step with the code held (1.2 V logic
                excluded)
"""
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

T_CLK, T_EDGE0, T_RELEASE = 100e-9, 50e-9, 230e-9
T0, T_STEP, SETTLE, COUNTED = 8.30e-6, 3.5e-6, 3, 32
NAMES = ("clk", "done", "err", "cal", "trim0", "trim1", "trim2", "trim3",
         "fd0", "fd1", "fd2", "fd3", "qip", "qqp", "qin", "qqn")
OPTIONS = ".options method=gear reltol=1e-3 rshunt=1e12"
RETRY = ("method=gear reltol=1e-3 rshunt=1e12 abstol=1e-10 vntol=1e-5",
         "method=gear reltol=1e-3 rshunt=1e10 gmin=1e-10")
DECKS = {"conv_m200": (-0.2,), "conv_m100": (-0.1,), "conv_0": (0.0,), "conv_p100": (0.1,), "conv_p200": (0.2,)}


def body(steps):
    text = (Path(__file__).resolve().parent / "converter.sp").read_text().split("\n", 1)[1]
    values = list(steps) + [0.0] * (5 - len(steps))
    text = text.replace(".param s0=-0.2 s1=-0.1 s2=0 s3=0.1 s4=0.2 nsteps=5",
                        ".param " + " ".join(f"s{i}={v}" for i, v in enumerate(values)) + f" nsteps={len(steps)}")
    return text.replace("let tstop = 25.8u", f"let tstop = {T0 + len(steps) * T_STEP:.4e}")


def crossings(t, v, level):
    above = v > level
    i = np.nonzero(above[1:] != above[:-1])[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def beat_mhz(t, v, level, t_from, t_to):
    """Mean beat from a mixer output's edges: two edges per beat period."""
    e = crossings(t, v, level)
    e = e[(e > t_from) & (e < t_to)]
    return (len(e) - 1) / (2.0 * (e[-1] - e[0])) / 1e6 if len(e) >= 3 else 0.0


def analyse(folder, steps, vdd, vddd):
    path = folder / "converter.txt"
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(NAMES):
        raise spicerun.SimError(f"{path} has shape {data.shape}")
    t = data[:, 0]
    w = {name: data[:, 2 * i + 1] for i, name in enumerate(NAMES)}
    high = vddd / 2

    def at(name, when):
        return float(np.interp(when, t, w[name])) > high

    rise = np.nonzero((w["done"][1:] > high) & (w["done"][:-1] <= high))[0]
    if len(rise) == 0:
        raise spicerun.SimError(f"{folder.name}: DONE never rose")
    t_done = t[rise[0] + 1]
    edges = T_EDGE0 + np.arange(int(t_done / T_CLK) + 2) * T_CLK
    res = {"cal_cycles": int(np.count_nonzero((edges > T_RELEASE) & (edges <= t_done)))}
    end = t[-1] - 1e-9
    res["code"] = sum(int(at(f"trim{b}", end)) << b for b in range(4))
    res["err"] = int(at("err", end))
    res["released"] = int(not at("cal", end))
    res["counts"], res["totals"] = [], []
    for j in range(len(steps)):
        k0 = int(np.ceil((T0 + j * T_STEP - T_EDGE0) / T_CLK)) + SETTLE
        samples = T_EDGE0 + (k0 + np.arange(COUNTED)) * T_CLK - 2e-9
        if samples[-1] > t[-1]:
            raise spicerun.SimError(f"{folder.name} ended before step {j} was counted")
        n = {f: sum(int(at(f, s)) for s in samples) for f in ("fd0", "fd1", "fd2", "fd3")}
        res["counts"].append(n["fd2"] + n["fd3"] - n["fd0"] - n["fd1"])
        res["totals"].append(sum(n.values()))
    lo, hi = T0 + (len(steps) - 1) * T_STEP + SETTLE * T_CLK, T0 + len(steps) * T_STEP
    res["beat_p"] = (beat_mhz(t, w["qip"], vdd / 2, lo, hi) + beat_mhz(t, w["qqp"], vdd / 2, lo, hi)) / 2
    res["beat_n"] = (beat_mhz(t, w["qin"], vdd / 2, lo, hi) + beat_mhz(t, w["qqn"], vdd / 2, lo, hi)) / 2
    power = dict(line.split() for line in (folder / "power.txt").read_text().splitlines() if line.strip())
    if set(power) != {"p_vdd_w", "p_inp_w", "p_inn_w", "p_vcm_w"}:
        raise spicerun.SimError(f"{folder.name}: power.txt holds {sorted(power)}")
    power = {k: float(v) for k, v in power.items()}
    res["p_vdd_uw"] = power["p_vdd_w"] * 1e6
    res["power_uw"] = (power["p_vdd_w"] + abs(power["p_inp_w"]) + abs(power["p_inn_w"]) + abs(power["p_vcm_w"])) * 1e6
    return res


def main():
    c = spicerun.corner()
    run_at = sys.argv[sys.argv.index("--run-at") + 1].split(",") if "--run-at" in sys.argv else None
    if run_at and c["name"] not in run_at and not os.environ.get("GONBEAT_CONVERTER_ALL"):
        raise spicerun.SimError(f"not run at {c['name']}: this configuration runs the converter at "
                                f"{', '.join(run_at)} only (about 6 CPU-hours a corner, DR8); "
                                "set GONBEAT_CONVERTER_ALL=1 to run it here")
    out = Path(spicerun.env("SIGNOFF_DIR"))
    runs = {}
    for name, steps in DECKS.items():
        text = spicerun.deck(f"converter {name}: steps {steps}", body(steps), parents=("vco", "fdc", "gonbeat_core"))
        runs[name] = spicerun.start(out, name, text)
    # A deck that stops with 'timestep too small' (numerics, not the
    # circuit: see benches/converter.sp) starts again at once with other
    # tolerances; a deck that fails every way fails the bench.
    retries = {name: list(RETRY) for name in runs}
    results, waiting = {}, dict(runs)
    while waiting:
        for name, (folder, process) in list(waiting.items()):
            if process.poll() is None:
                continue
            del waiting[name]
            try:
                spicerun.finish(folder, process, folder.name, outputs=("converter.txt", "power.txt"))
            except spicerun.SimError as error:
                if "too small" not in str(error) or not retries[name]:
                    raise
                options = retries[name].pop(0)
                # recorded in the run folder: signoff reads every printed line as a figure
                with open(out / "reruns.txt", "a") as log:
                    log.write(f"{folder.name}: {error}; again with .options {options}\n")
                text = (out / name / f"{name}.sp").read_text()
                if OPTIONS not in text:
                    raise spicerun.SimError(f"{name}.sp has no line '{OPTIONS}' to rerun with other tolerances")
                text = text.replace(OPTIONS, f".options {options}")
                waiting[name] = spicerun.start(out, f"{name}_{len(RETRY) - len(retries[name])}", text)
                continue
            results[name] = analyse(folder, DECKS[name], c["vdd"], c["vddd"])
        time.sleep(5)
    cal = {(r["code"], r["cal_cycles"]) for r in results.values()}
    if len(cal) != 1:
        raise spicerun.SimError(f"the decks calibrated differently: {sorted(cal)}")
    zero = results["conv_0"]
    counts = [results[n]["counts"][0] for n in DECKS]
    print(f"cal_cycles = {zero['cal_cycles']}")
    print(f"cal_code = {zero['code']}")
    print(f"cal_err = {max(r['err'] for r in results.values())}")
    print(f"cal_released = {min(r['released'] for r in results.values())}")
    print(f"beat0_p_mhz = {zero['beat_p']:.4f}")
    print(f"beat0_n_mhz = {zero['beat_n']:.4f}")
    print(f"count0_total = {zero['totals'][0]}")
    for mv, n in zip((-200, -100, 0, 100, 200), counts):
        print(f"count_{'m' if mv < 0 else 'p'}{abs(mv)} = {n}")
    print(f"count_step_min = {int(np.diff(counts).min())}")
    print(f"power_vdd_uw = {zero['p_vdd_uw']:.3f}")
    print(f"power_uw = {zero['power_uw']:.3f}")


if __name__ == "__main__":
    spicerun.main_guard(main)
