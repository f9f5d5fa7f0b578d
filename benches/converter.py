#!/usr/bin/env python3
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
import trim  # noqa: E402

T_CLK, T_EDGE0, T_RELEASE = 100e-9, 50e-9, 230e-9
SETTLE, COUNTED = 3, 32
# gonbeat_dig releases its reset through two flops
SYNC = 2
STEPS_MV = (-200, -100, 0, 100, 200)
CAL_NAMES = ("clk", "done", "err", "cal", "en", "trim0", "trim1", "trim2", "trim3",
             "fd0", "fd1", "fd2", "fd3", "qip", "qqp", "qin", "qqn")
STEP_NAMES = ("clk", "fd0", "fd1", "fd2", "fd3", "qip", "qqp", "qin", "qqn")
RETRY = ("method=gear reltol=1e-3 rshunt=1e9 xtrtol=2 trtol=2 klu",
         "method=gear reltol=1e-4 rshunt=1e9 xtrtol=1 trtol=1 klu")
HERE = Path(__file__).resolve().parent
PARENTS = ("fdc", "gonbeat_core")


def crossings(t, v, level):
    above = v > level
    i = np.nonzero(above[1:] != above[:-1])[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def beat_mhz(t, v, level, t_from, t_to):
    """Mean beat from a mixer output's edges, two edges a beat period."""
    e = crossings(t, v, level)
    e = e[(e > t_from) & (e < t_to)]
    return (len(e) - 1) / (2.0 * (e[-1] - e[0])) / 1e6 if len(e) >= 3 else 0.0


def load(folder, names):
    path = folder / "converter.txt"
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(names):
        raise spicerun.SimError(f"{path} has shape {data.shape}")
    return data[:, 0], {name: data[:, 2 * i + 1] for i, name in enumerate(names)}


def count(t, w, first_edge, high, name):
    """D = FD2 + FD3 - FD0 - FD1 and the four FDCs' ones, read just before
    COUNTED rising clock edges from first_edge on."""
    samples = T_EDGE0 + (first_edge + np.arange(COUNTED)) * T_CLK - 2e-9
    if samples[-1] > t[-1]:
        raise spicerun.SimError(f"{name} ended before its {COUNTED} counted cycles")
    ones = {f: int(np.count_nonzero(np.interp(samples, t, w[f]) > high)) for f in ("fd0", "fd1", "fd2", "fd3")}
    return ones["fd2"] + ones["fd3"] - ones["fd0"] - ones["fd1"], sum(ones.values())


def beats(t, w, level, t_from, t_to):
    p = (beat_mhz(t, w["qip"], level, t_from, t_to) + beat_mhz(t, w["qqp"], level, t_from, t_to)) / 2
    n = (beat_mhz(t, w["qin"], level, t_from, t_to) + beat_mhz(t, w["qqn"], level, t_from, t_to)) / 2
    return p, n


def search_cycles():
    """Clock edges from reset release to DONE as rtl/cal_ctrl.sv's
    parameters set them: the synchroniser, the first step's WAKE wait, the
    other three steps' SETTLE, each step's WINDOW and its decision."""
    value = {name: int(trim.controller_parameter(name)) for name in ("WAKE", "SETTLE", "WINDOW")}
    return SYNC + value["WAKE"] + value["WINDOW"] + 1 + 3 * (value["SETTLE"] + value["WINDOW"] + 1)


def analyse_cal(folder, corner):
    t, w = load(folder, CAL_NAMES)
    high = corner["vddd"] / 2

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
    res["enabled"] = int(at("en", end))
    res["en_cycles"] = int(np.count_nonzero((edges > T_RELEASE) & (edges <= t[np.argmax(w["en"] > high)])))
    return res


def analyse_step(folder, corner):
    t, w = load(folder, STEP_NAMES)
    res = {}
    res["count"], res["total"] = count(t, w, SETTLE, corner["vddd"] / 2, folder.name)
    lo = T_EDGE0 + SETTLE * T_CLK
    res["beat_p"], res["beat_n"] = beats(t, w, corner["vdd"] / 2, lo, lo + COUNTED * T_CLK)
    power = dict(line.split() for line in (folder / "power.txt").read_text().splitlines() if line.strip())
    if set(power) != {"p_vdd_w", "p_inp_w", "p_inn_w", "p_vcm_w"}:
        raise spicerun.SimError(f"{folder.name}: power.txt holds {sorted(power)}")
    power = {k: float(v) for k, v in power.items()}
    res["p_vdd_uw"] = power["p_vdd_w"] * 1e6
    res["power_uw"] = (power["p_vdd_w"] + abs(power["p_inp_w"]) + abs(power["p_inn_w"]) + abs(power["p_vcm_w"])) * 1e6
    return res


def step_name(mv):
    return f"step_{'m' if mv < 0 else 'p'}{abs(mv)}"


def body(name, params):
    """The deck's body with the values of its first .param line set."""
    text = (HERE / name).read_text().split("\n", 1)[1]
    for key, value in params.items():
        text, n = re.subn(rf"^(\.param .*\b{key}=)\S+", rf"\g<1>{value}", text, count=1, flags=re.M)
        if n != 1:
            raise spicerun.SimError(f"{name} has no .param {key}")
    return text


def run_all(out, decks, corner, nice):
    """Run decks (name: (text, analyse)) side by side at this niceness; a
    deck that stops on 'timestep too small' starts again with tighter steps,
    recorded in reruns.txt."""
    waiting = {name: spicerun.start(out, name, text, nice) for name, (text, _) in decks.items()}
    retries = {name: list(RETRY) for name in decks}
    results = {}
    try:
        wait_all(out, decks, corner, waiting, retries, results, nice)
    finally:
        for _, process in waiting.values():
            process.kill()
    return results


def wait_all(out, decks, corner, waiting, retries, results, nice):
    while waiting:
        for name, (folder, process) in list(waiting.items()):
            if process.poll() is None:
                continue
            del waiting[name]
            text, analyse = decks[name]
            try:
                spicerun.finish(folder, process, folder.name, outputs=("converter.txt",))
            except spicerun.SimError as error:
                if "too small" not in str(error) or not retries[name]:
                    raise
                options = retries[name].pop(0)
                with open(out / "reruns.txt", "a") as log:
                    log.write(f"{folder.name}: {error}; again with .options {options}\n")
                waiting[name] = spicerun.start(out, f"{name}_{len(RETRY) - len(retries[name])}",
                                               spicerun.replace_options(text, options), nice)
                continue
            results[name] = analyse(folder, corner)
        time.sleep(5)


def step_decks(code, header):
    bits = {f"b{b}": (code >> b) & 1 for b in range(4)}
    return {step_name(mv): (spicerun.deck(f"converter step {mv} mV, code {code}",
                                          body("converter_step.sp", {"sdc": mv / 1000, **bits}),
                                          parents=PARENTS, header=header), analyse_step)
            for mv in STEPS_MV}


def main():
    corner = spicerun.corner()
    out = Path(spicerun.env("SIGNOFF_DIR"))
    params = {}
    if os.environ.get("GONBEAT_VDDD"):
        corner["vddd"] = float(os.environ["GONBEAT_VDDD"])
        params["vddd"] = corner["vddd"]
    header = spicerun.header(out, **params)

    # The calibration deck is the longest serial run of CI, so it keeps the
    # normal priority; the steps, which start at its code, yield a little
    # to the other corners' calibration decks, and every other bench's runs
    # yield to both.
    tend = T_EDGE0 + (int(np.ceil((T_RELEASE - T_EDGE0) / T_CLK)) + search_cycles() + 1) * T_CLK + 5e-9
    cal_text = spicerun.deck("converter calibration", body("converter.sp", {"tend": f"{tend:.4e}"}),
                             parents=PARENTS, header=header)
    cal = run_all(out, {"cal": (cal_text, analyse_cal)}, corner, nice=0)["cal"]
    steps = run_all(out, step_decks(cal["code"], header), corner, nice=5)
    counts = [steps[step_name(mv)]["count"] for mv in STEPS_MV]
    zero = steps[step_name(0)]

    print(f"cal_cycles = {cal['cal_cycles']}")
    print(f"cal_code = {cal['code']}")
    print(f"cal_err = {cal['err']}")
    print(f"cal_released = {cal['released']}")
    print(f"cal_enabled = {cal['enabled']}")
    print(f"en_cycles = {cal['en_cycles']}")
    print(f"beat0_p_mhz = {zero['beat_p']:.4f}")
    print(f"beat0_n_mhz = {zero['beat_n']:.4f}")
    print(f"count0_total = {zero['total']}")
    for mv, n in zip(STEPS_MV, counts):
        print(f"count_{step_name(mv)[5:]} = {n}")
    print(f"count_step_min = {int(np.diff(counts).min())}")
    print(f"power_vdd_uw = {zero['p_vdd_uw']:.3f}")
    print(f"power_uw = {zero['power_uw']:.3f}")


if __name__ == "__main__":
    spicerun.main_guard(main)
