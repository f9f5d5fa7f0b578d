#!/usr/bin/env python3
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import ring_noise  # noqa: E402
import spicerun  # noqa: E402
import trim  # noqa: E402
from dsp import cic2, cic2_centre, d_from_fd, measure, read_fd  # noqa: E402
from dsp.spectrum import blackman_harris  # noqa: E402

F_CLK = 10e6
RATIO = 64
POINTS = 2048
SIGNAL_BIN = 65
F_IN = SIGNAL_BIN * F_CLK / RATIO / POINTS        # 4.959 kHz, coherent with the record
AMPLITUDE = 0.1414                                # -20 dBV differential, peak
CYCLES = RATIO * (POINTS + 2)                     # cic2 drops its two fill outputs
SEED = 1
SWEEP = (0.0, -0.100, -0.075, -0.050, -0.025, 0.025, 0.050, 0.075, 0.100)
COUNT_SLACK = 1            # counts over 32 clocks: one of quantization, judged with half a count more
NOISE_SIGMAS = 3           # the ideal readout's bins against ring_noise's fit, one record
SOURCES = ["model/gonbeat_model.sv", "rtl/cal_ctrl.sv", "benches/model/tb.sv"]


def transistor_runs(folder):
    """The replica, the controller's search, the code table and a sweep of
    the P ring through in_short at the code found."""
    rings = trim.Rings(folder)
    f_ref, table, _, _ = trim.search(rings)
    code = trim.nominal(rings, f_ref, table)
    if code not in table:
        got = rings.pair(code, [(trim.VCM, trim.VCM)])
        table[code] = (got["p"][0], got["n"][0])
    trim.SETTLE, trim.WINDOW = 0.3e-6, 0.8e-6
    sweep = rings.run(code, "p", [(trim.VCM + d, trim.VCM) for d in SWEEP])
    return {"f_ref": f_ref, "table": table, "code": code, "sweep": dict(zip(SWEEP, sweep))}


def noise_runs(folder):
    cells = ring_noise.Cells()
    corner = spicerun.corner()
    ring = ring_noise.sensitivities(cells, folder, corner["vdd"])
    noise = ring_noise.spectra(cells, folder, corner["vdd"], corner["temp"], ring["vtune"])
    return ring, noise, ring_noise.budget(ring, noise)


def code_law(table, code, half):
    """scale(c) = f(0, c) / f(0, code), from a quadratic through the codes
    that the search measured; the largest misfit in Hz."""
    codes = np.array(sorted(table))
    f = np.array([table[c][half] for c in codes])
    fit = np.polyfit(codes, f, min(2, len(codes) - 1))
    scale = np.polyval(fit, np.arange(16)) / np.polyval(fit, code)
    return scale, float(np.max(np.abs(np.polyval(fit, codes) - f)))


def parameters(path, runs, noise_fit):
    """The model's parameter file: f(v) about VCM as a cubic of the P ring's
    sweep, the N ring the same shape through its own code table."""
    v = np.array(sorted(runs["sweep"]))
    f = np.array([runs["sweep"][x] for x in v])
    k_p = np.polyfit(v, f, 3)[::-1]
    f_p, f_n = runs["table"][runs["code"]]
    k_n = k_p * f_n / f_p
    lines = [f"f_ref {runs['f_ref']:.9e}", f"vcm_fit {trim.VCM}",
             f"noise_a {noise_fit['a']:.6e}", f"noise_b {noise_fit['b']:.6e}"]
    lines += [f"p_k{i} {k:.9e}" for i, k in enumerate(k_p)]
    lines += [f"n_k{i} {k:.9e}" for i, k in enumerate(k_n)]
    misfit, scales = {}, {}
    for half, name in ((0, "p"), (1, "n")):
        scales[name], misfit[name] = code_law(runs["table"], runs["code"], half)
        lines += [f"{name}_scale_{c} {s:.9f}" for c, s in enumerate(scales[name])]
    Path(path).write_text("\n".join(lines) + "\n")
    residual = np.max(np.abs(np.polyval(k_p[::-1], v) - f))
    return k_p, k_n, scales, misfit, residual


def compile_model(folder):
    binary = Path(folder) / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "tb"]
                          + [str(spicerun.ROOT / s) for s in SOURCES], capture_output=True, text=True)
    if done.returncode != 0:
        raise spicerun.SimError(f"iverilog: {done.stderr.strip()}")
    return binary


def run_model(binary, folder, params):
    """One model run: calibration, held inputs, then the sine; its printed
    figures and the paths of the FD record and the ideal readout."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    args = ["vvp", "-N", str(binary), f"+gonbeat_model={params}", f"+fd={folder / 'fd.txt'}",
            f"+ideal={folder / 'ideal.txt'}", f"+cycles={CYCLES}", f"+amplitude={AMPLITUDE}",
            f"+fin={F_IN!r}", f"+seed={SEED}"]
    done = subprocess.run(args, capture_output=True, text=True, cwd=folder)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout or "sine_cycles" not in done.stdout:
        raise spicerun.SimError(f"model run in {folder} failed: {(done.stdout + done.stderr)[-400:]}")
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            key, value = line.split(" = ", 1)
            figures[key.strip()] = float(value)
    return figures, folder / "fd.txt", folder / "ideal.txt"


def record(path):
    return cic2(d_from_fd(read_fd(path)), RATIO)


def input_phase():
    """Phase of the input sine at the first decimated sample: zero at the
    first recorded clock's start, each D standing for its clock's middle."""
    return 2 * math.pi * F_IN * (cic2_centre(RATIO) + 0.5) / F_CLK


def fit_snr(noise_fit, gain, low, high):
    """SNR of both rings' a / f + b over the measurement's noise bins."""
    inband = noise_fit["a"] * math.log(high / low) + noise_fit["b"] * (high - low)
    return 10 * math.log10((gain * AMPLITUDE) ** 2 / 2 / (2 * inband))


def noise_ratio(result, noise_fit, count):
    """Mean over the noise bins of the ideal readout's power against both
    rings' a / f + b through the decimation, and that mean's standard
    deviation for one record (each bin exponential, neighbours correlated
    through the window)."""
    bins = np.array(result["noise_bins"])
    f = bins * result["bin_hz"]
    droop = (np.sin(np.pi * f * RATIO / F_CLK) / (RATIO * np.sin(np.pi * f / F_CLK))) ** 4
    expect = result["bin_hz"] * (4 / F_CLK) ** 2 * 2 * (noise_fit["a"] / f + noise_fit["b"]) * droop
    weight = blackman_harris(count) ** 2
    rho = np.abs(np.fft.fft(weight)) / weight.sum()
    spread = np.abs(bins[:, None] - bins[None, :])
    return float(np.mean(result["power"][bins] / expect)), math.sqrt(np.sum(rho[spread] ** 2)) / len(bins)


def main():
    corner = spicerun.corner()
    folder = Path(spicerun.env("SIGNOFF_DIR"))
    with ThreadPoolExecutor(2) as pool:
        rings = pool.submit(transistor_runs, folder / "rings")
        noise = pool.submit(noise_runs, folder / "noise")
        runs, (ring, spectra, noise_fit) = rings.result(), noise.result()

    params = folder / "gonbeat_model.txt"
    k_p, k_n, scales, misfit, residual = parameters(params, runs, noise_fit)
    binary = compile_model(folder)
    figures, fd_path, ideal_path = run_model(binary, folder / "noisy", params)

    # block runs
    print(f"model at {corner['name']}: transistor block runs (replica, search, sweep of the P ring through "
          "in_short, ring_noise), then the real-number model with cal_ctrl")
    print(f"f_ref_mhz = {runs['f_ref'] / 1e6:.4f}")
    print(f"tran_code = {runs['code']}")
    for name, k in (("p", k_p), ("n", k_n)):
        print(f"{name}_f0_mhz = {k[0] / 1e6:.4f}")
        print(f"{name}_k1_mhz_per_v = {k[1] / 1e6:.4f}")
        print(f"{name}_k2_mhz_per_v2 = {k[2] / 1e6:.4f}")
        print(f"{name}_k3_mhz_per_v3 = {k[3] / 1e6:.4f}")
        print(f"{name}_code_misfit_khz = {misfit[name] / 1e3:.3f}")
    print(f"cubic_residual_hz = {residual:.2f}")
    ring_noise.report(corner, ring, spectra, noise_fit)

    # the model against the transistors
    sweep = runs["sweep"]
    kvco_tran = (sweep[-0.1] - sweep[0.1]) / 0.2
    kvco_model = (figures["rate_200"] - figures["rate_-200"]) * F_CLK / 4 / 0.4
    print(f"kvco_tran_mhz_per_v = {kvco_tran / 1e6:.4f}")
    print(f"kvco_model_mhz_per_v = {kvco_model / 1e6:.4f}")
    print(f"kvco_err_pct = {abs(kvco_model / kvco_tran - 1) * 100:.3f}")
    print(f"cal_cycles_model = {figures['cal_cycles']:.0f}")
    print(f"model_code = {figures['code']:.0f}")
    print(f"cal_err_model = {figures['cal_err']:.0f}")
    # the held-input counts against the frequencies at the model's code
    code = int(figures["code"])
    worst = 0
    for mv in (-200, -100, 0, 100, 200):
        v = mv / 2000
        expect = 32 * 4 * (scales["n"][code] * np.polyval(k_n[::-1], -v)
                           - scales["p"][code] * np.polyval(k_p[::-1], v)) / F_CLK
        got = figures[f"counts_{mv}"]
        print(f"counts_{mv} = {got:.0f}")
        print(f"counts_{mv}_expected = {expect:.2f}")
        worst = max(worst, abs(got - expect))
    print(f"count_error = {worst:.2f}")
    if figures["code"] != runs["code"]:
        print(f"note: the model calibrated to code {figures['code']:.0f}, the transistors' search to {runs['code']}")

    # spectra
    fs = F_CLK / RATIO
    phase = input_phase()
    decimated = record(fd_path)
    out = measure(decimated, fs, F_IN, 20e3, input_phase=phase)
    wide = measure(decimated, fs, F_IN, 40e3, input_phase=phase)
    ideal = measure(cic2(np.loadtxt(ideal_path), RATIO), fs, F_IN, 20e3, input_phase=phase)
    expect = fit_snr(noise_fit, kvco_tran, ideal["noise_from_hz"], ideal["noise_to_hz"])
    ratio, sigma = noise_ratio(ideal, noise_fit, POINTS)
    print(f"f_in_hz = {F_IN:.4f}")
    print(f"snr_ideal_readout_db = {ideal['sndr_db']:.3f}")
    print(f"snr_fit_same_bins_db = {expect:.3f}")
    print(f"noise_ratio_db = {10 * math.log10(ratio):.3f}")
    print(f"noise_ratio_bound_db = {10 * math.log10(1 + NOISE_SIGMAS * sigma):.3f}")
    print(f"thd_db = {out['thd_db']:.3f}")
    print(f"snr_db = {out['snr_db']:.3f}")
    print(f"sndr_40k_db = {wide['sndr_db']:.3f}")
    print(f"sndr_db = {out['sndr_db']:.3f}")

    # the model's figures stand only on its quantization and noise floor
    if worst > COUNT_SLACK + 0.5:
        raise spicerun.SimError(f"the model's held-input counts are {worst:.2f} from the transistors' frequencies")
    if abs(ratio - 1) > NOISE_SIGMAS * sigma:
        raise spicerun.SimError(f"the model's noise is {10 * math.log10(ratio):+.2f} dB from ring_noise's fit over "
                                f"the measurement's bins, more than {NOISE_SIGMAS} standard deviations of one record")


if __name__ == "__main__":
    spicerun.main_guard(main)
