import re

# runs puts benches/ and dsp on the path and picks the backend before pyplot loads
import runs

import matplotlib.pyplot as plt
import numpy as np

import converter

NAME = "calibration"
# read just before each edge, as the converter bench reads its counts
BEFORE_EDGE = 2e-9
BITS = 4


def controller(path):
    """WAKE, SETTLE, WINDOW and THRESHOLD of the cal_ctrl that the deck
    compiled for itself, so that an older run is read with its own search."""
    text = path.read_text()
    values = {}
    for name in ("WAKE", "SETTLE", "WINDOW", "THRESHOLD"):
        found = re.search(rf'\.param/l "{name}" [^;]*C4<([01]+)>;', text)
        if not found:
            raise runs.PlotError(f"{path} has no parameter {name}")
        values[name] = int(found.group(1), 2)
    return values


def trace(folder, corner):
    """The calibration deck's trace on clock cycles: cycle 1 is the first
    rising edge after reset release, as the bench counts cal_cycles."""
    cal = folder / "cal"
    t, w = converter.load(cal, converter.CAL_NAMES)
    rail = runs.header(folder / "header_bench.spice" if (folder / "header_bench.spice").exists() else folder / "header.spice")
    high = rail["vddd"] / 2
    search = controller(cal / "cal_ctrl_cosim.vvp")
    first = int(np.floor((converter.T_RELEASE - converter.T_EDGE0) / converter.T_CLK)) + 1
    edges = converter.T_EDGE0 + np.arange(first, int((t[-1] - converter.T_EDGE0) / converter.T_CLK) + 1) * converter.T_CLK
    cycles = (t - edges[0]) / converter.T_CLK + 1

    # the four FDs' ones at each edge, as the controller samples them
    before = edges - BEFORE_EDGE
    ones = sum((np.interp(before, t, w[f"fd{k}"]) > high).astype(int) for k in range(4))
    code = sum((w[f"trim{b}"] > high).astype(int) << b for b in range(BITS))
    level = {name: (w[name] > high).astype(int) for name in ("cal", "en", "done", "err")}

    # The first step waits WAKE cycles from the edge that raised EN, the
    # others SETTLE cycles; each counts WINDOW cycles and decides on the next.
    enabled = np.nonzero(np.interp(edges + converter.T_CLK / 2, t, w["en"]) > high)[0]
    if len(enabled) == 0:
        raise runs.PlotError(f"{corner}: EN never rose")
    length = search["SETTLE"] + search["WINDOW"] + 1
    first = enabled[0] + search["WAKE"]
    steps = []
    for s in range(BITS):
        counted = (first if s == 0 else first + search["WINDOW"] + (s - 1) * length + 1 + search["SETTLE"]) + np.arange(search["WINDOW"])
        decide = counted[-1] + 1
        if decide >= len(edges) - 1:
            runs.note(NAME, f"{corner}: the trace ends before step {s} is decided")
            break
        total = int(ones[counted].sum())
        after = edges[decide] + converter.T_CLK / 2
        kept = bool(np.interp(after, t, w[f"trim{BITS - 1 - s}"]) > high)
        if kept != (total <= search["THRESHOLD"]):
            runs.note(NAME, f"{corner}: step {s} counts {total} against {search['THRESHOLD']}, "
                      f"yet the controller {'kept' if kept else 'cleared'} bit {BITS - 1 - s}")
        steps.append({"counted": counted + 1, "running": np.cumsum(ones[counted]), "decide": decide + 1, "count": total})

    rise = np.nonzero(np.diff(level["done"]) > 0)[0]
    done = float(cycles[rise[0] + 1]) if len(rise) else None
    return {"cycles": cycles, "code": code, "level": level, "steps": steps, "done": done,
            "final": int(code[-1]), "err": int(level["err"][-1]), "threshold": search["THRESHOLD"], "rail": rail}


def main():
    args = runs.arguments(NAME, "the start-up trim search on transistors at each corner")
    found = runs.corners(NAME, args.runs, "converter", "cal/converter.txt")
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=runs.SIZE, sharex=True,
                                                 gridspec_kw={"height_ratios": (2, 2, 1.2)})
    thresholds = set()

    for index, (corner, folder) in enumerate(found.items()):
        run = trace(folder, corner)
        colour = runs.COLOURS[corner]
        x = run["cycles"]
        done = f"DONE at cycle {run['done']:.0f}" if run["done"] is not None else "DONE never rose"
        top.plot(x, run["code"], color=colour, linewidth=1.2,
                 label=f"{runs.label(corner, run['rail'])}: code {run['final']} ({run['final']:04b}), {done}, ERR {run['err']}")
        changes = np.concatenate(([0], np.nonzero(np.diff(run["code"]))[0] + 1, [len(x) - 1]))
        for start, end in zip(changes[:-1], changes[1:]):
            if x[end] - x[start] > 5:
                top.annotate(f"{run['code'][start]:04b}", ((x[start] + x[end]) / 2, run["code"][start]),
                             xytext=(0, 3 + 10 * index), textcoords="offset points", ha="center", fontsize=8, color=colour)
        for step in run["steps"]:
            middle.step(np.append(step["counted"], step["decide"]), np.append(step["running"], step["count"]),
                        where="post", color=colour, linewidth=1.2)
            middle.plot(step["decide"], step["count"], "o", color=colour, markersize=4)
            middle.annotate(str(step["count"]), (step["decide"], step["count"]), xytext=(3, 3),
                            textcoords="offset points", fontsize=8, color=colour)
        offset = 0.08 * index
        for row, name in enumerate(("err", "done", "cal", "en")):
            bottom.plot(x, row + offset + 0.7 * run["level"][name], color=colour, linewidth=1)
        thresholds.add(run["threshold"])
        print(f"{corner}: code {run['final']} ({run['final']:04b}), {done}, ERR {run['err']}, "
              f"step counts {[step['count'] for step in run['steps']]} against THRESHOLD {run['threshold']}")

    for threshold in sorted(thresholds):
        middle.axhline(threshold, color="black", linestyle="--", linewidth=0.8)
        middle.text(0.005, threshold, f"THRESHOLD {threshold}", transform=middle.get_yaxis_transform(),
                    ha="left", va="bottom", fontsize=8)
    middle.set_ylim(-1, middle.get_ylim()[1] + 4)
    top.set_ylabel("TRIM[3:0]")
    top.set_ylim(-0.5, 15.5)
    top.set_yticks([0, 4, 8, 12, 15])
    top.legend(fontsize=8, loc="lower right")
    middle.set_ylabel("FD ones in the step")
    bottom.set_yticks([0.35, 1.35, 2.35, 3.35], ["ERR", "DONE", "CAL", "EN"])
    bottom.set_ylim(-0.2, 4.1)
    bottom.set_xlabel("rising clock edges (10 MHz) after reset release")
    bottom.set_xlim(-2, max(float(np.max(line.get_xdata())) for line in top.lines))
    for axes in (top, middle, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    runs.save(figure, args.out)


if __name__ == "__main__":
    runs.main_guard(NAME, main)
