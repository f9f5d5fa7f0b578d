# runs puts benches/ and dsp on the path and picks the backend before pyplot loads
import runs

import matplotlib.pyplot as plt
import numpy as np

import model
from dsp import cic2, d_from_fd, measure, read_bitstream
from dsp.spectrum import blackman_harris

NAME = "spectrum"
BANDS = (20e3, 40e3)


def power(y):
    """Power per bin, Blackman-Harris windowed, scaled so that a sine of
    amplitude A sums to A^2 / 2 over its lobe as in dsp's measure."""
    window = blackman_harris(y.size)
    spectrum = np.fft.rfft(window * (y - y.mean()))
    return 2 * np.abs(spectrum) ** 2 / (y.size * np.sum(window**2))


def main():
    args = runs.arguments(NAME, "the model's output spectrum at each corner")
    found = runs.corners(NAME, args.runs, "model", "noisy/fd.txt")
    figure, axes = plt.subplots(figsize=runs.SIZE)

    for corner, folder in found.items():
        fd, f_clk = read_bitstream(folder / "noisy/fd.txt")
        if f_clk != model.F_CLK:
            raise runs.PlotError(f"{folder}/noisy/fd.txt is clocked at {f_clk:g} Hz, the model bench at {model.F_CLK:g} Hz")
        y = cic2(d_from_fd(fd), model.RATIO)
        fs = f_clk / model.RATIO
        measured = {band: measure(y, fs, model.F_IN, band, input_phase=model.input_phase()) for band in BANDS}
        sndr = {band: figures["sndr_db"] for band, figures in measured.items()}
        tone = measured[BANDS[0]]["signal_amplitude"]
        relative = 10 * np.log10(np.maximum(power(y) / (tone**2 / 2), 1e-30))
        f = np.arange(relative.size) * fs / y.size
        name = runs.label(corner, runs.header(folder / "header.spice"))
        axes.semilogx(f[1:], relative[1:], color=runs.COLOURS[corner], linewidth=0.6,
                      label=f"{name}: SNDR {sndr[20e3]:.1f} dB (20 kHz), {sndr[40e3]:.1f} dB (40 kHz)")
        print(f"{corner}: {y.size} samples at {fs:g} Hz, bin {fs / y.size:.1f} Hz, "
              f"SNDR {sndr[20e3]:.3f} dB over 20 kHz, {sndr[40e3]:.3f} dB over 40 kHz")

    axes.annotate(f"input {model.F_IN / 1e3:.2f} kHz, {model.AMPLITUDE * 1e3:.0f} mV peak differential",
                  (model.F_IN, 0), xytext=(-8, -4), textcoords="offset points", fontsize=8, va="top", ha="right")
    for band in BANDS:
        axes.axvline(band, color="black", linestyle="--", linewidth=0.8)
        axes.text(band, 1.0, f" {band / 1e3:.0f} kHz", transform=axes.get_xaxis_transform(), va="top", fontsize=8)
    axes.set_xlim(f[1], f[-1])
    axes.set_ylim(-130, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(f"power per {f[1]:.1f} Hz bin (dBc)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    runs.save(figure, args.out)


if __name__ == "__main__":
    runs.main_guard(NAME, main)
