import re

# runs puts benches/ and dsp on the path and picks the backend before pyplot loads
import runs

import matplotlib.pyplot as plt
import numpy as np

import trim

NAME = "vto_f"
# the model bench's sweep holds each point 0.3 us before its 0.8 us count window
SETTLE = 0.3e-6
FIT_TOLERANCE_HZ = 1.0
DIFFERENTIAL_MV = np.arange(-200, 201, 50)


def cubic(path):
    """The P ring's cubic of gonbeat_model.txt, lowest order first."""
    values = dict(line.split() for line in path.read_text().splitlines() if line.strip())
    try:
        return np.array([float(values[f"p_k{k}"]) for k in range(4)])
    except KeyError as missing:
        raise runs.PlotError(f"{path} has no {missing.args[0]}") from None


def pwl(deck, source, path):
    found = re.search(rf"^{source} \S+ 0 pwl\(([^)]*)\)", deck, re.M | re.I)
    if not found:
        raise runs.PlotError(f"{path} has no pwl source {source}")
    return np.array(found.group(1).split(), dtype=float).reshape(-1, 2)


def sweep(folder):
    """Offsets (V), frequencies (Hz) and trim code of the sweep: the last
    deck of the P ring, its points read back from its own PWL."""
    decks = sorted(folder.glob("rings/ring*_p"), key=lambda path: int(path.name[4:-2]))
    if not decks:
        raise runs.PlotError(f"{folder}/rings holds no deck of the P ring")
    ring = decks[-1]
    path = ring / f"{ring.name}.sp"
    deck = path.read_text()
    code = re.search(r"^trim search: ring p, code (\d+)", deck)
    if not code:
        raise runs.PlotError(f"{path} is not a deck of the trim search's P ring")
    vinp, vinn = pwl(deck, "VINP", path), pwl(deck, "VINN", path)
    ends = vinp[1::2, 0]
    offsets = np.round(vinp[1::2, 1] - vinn[1::2, 1], 6)
    if len(ends) < 5:
        raise runs.PlotError(f"{path} holds {len(ends)} points: not the sweep")
    vdd = runs.header(ring / "header_p.spice")["vdd"]
    data = np.loadtxt(ring / "ring.txt")
    t, v = data[:, 0], data[:, 1]
    length = ends[0]
    f = np.array([trim.freq(t, v, vdd / 2, end - length + SETTLE, end) for end in ends])
    return offsets, f, int(code.group(1))


def differential(offsets, f):
    """f(-x/2) - f(x/2) at each differential input x (mV)."""
    by = {int(round(d * 1000)): fk for d, fk in zip(offsets, f)}
    try:
        return np.array([by[-x // 2] - by[x // 2] if x else 0.0 for x in DIFFERENTIAL_MV])
    except KeyError as missing:
        raise runs.PlotError(f"the sweep has no point at {missing.args[0]} mV") from None


def inl_pct(fd):
    x = DIFFERENTIAL_MV
    line = fd[0] + (fd[-1] - fd[0]) * (x - x[0]) / (x[-1] - x[0])
    return (fd - line) / abs(fd[-1] - fd[0]) * 100


def main():
    args = runs.arguments(NAME, "V-to-f of one main ring and its differential INL at each corner")
    found = runs.corners(NAME, args.runs, "model", "gonbeat_model.txt")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=runs.SIZE, gridspec_kw={"height_ratios": (3, 2)})
    fine = np.linspace(-0.1, 0.1, 201)

    for corner, folder in found.items():
        k = cubic(folder / "gonbeat_model.txt")
        offsets, f, code = sweep(folder)
        order = np.argsort(offsets)
        offsets, f = offsets[order], f[order]
        refit = np.polyfit(offsets, f, 3)
        misfit = np.max(np.abs(np.polyval(refit, offsets) - np.polyval(k[::-1], offsets)))
        if misfit > FIT_TOLERANCE_HZ:
            raise runs.PlotError(f"{corner}: the sweep's cubic is {misfit:.1f} Hz from gonbeat_model.txt's: "
                                 "the ring folder is not the one the model was fitted on")
        inl = inl_pct(differential(offsets, f))
        model_inl = inl_pct(np.polyval(k[::-1], -DIFFERENTIAL_MV / 2000) - np.polyval(k[::-1], DIFFERENTIAL_MV / 2000))
        colour = runs.COLOURS[corner]
        name = runs.label(corner, runs.header(folder / "header.spice"))
        centre = np.polyval(k[::-1], 0.0)
        top.plot(offsets * 1e3, (f - centre) / 1e6, "o", color=colour, markersize=4,
                 label=f"{name}, code {code}: {centre / 1e6:.2f} MHz at VCM, INL {np.max(np.abs(inl)):.4f} %")
        top.plot(fine * 1e3, (np.polyval(k[::-1], fine) - centre) / 1e6, "-", color=colour, linewidth=1)
        bottom.plot(DIFFERENTIAL_MV, inl, "o", color=colour, markersize=4)
        bottom.plot(DIFFERENTIAL_MV, model_inl, "-", color=colour, linewidth=1)
        print(f"{corner}: code {code}, f at VCM {f[offsets == 0][0] / 1e6:.4f} MHz, "
              f"span {(f[0] - f[-1]) / 1e6:.4f} MHz, INL {np.max(np.abs(inl)):.4f} % (cubic {np.max(np.abs(model_inl)):.4f} %)")

    top.plot([], [], "o", color="grey", markersize=4, label="transistor sweep")
    top.plot([], [], "-", color="grey", linewidth=1, label="cubic of the model")
    top.set_xlabel("single-ended input offset from VCM (mV)")
    top.set_ylabel("f - f(VCM) (MHz)")
    top.legend(fontsize=8, loc="lower left")
    top.grid(alpha=0.3)
    bottom.axhline(0, color="black", linewidth=0.5)
    bottom.set_xlabel("differential input VINP - VINN (mV)")
    bottom.set_ylabel("differential INL (% of span)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    runs.save(figure, args.out)


if __name__ == "__main__":
    runs.main_guard(NAME, main)
