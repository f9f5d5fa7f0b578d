import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dsp import BitstreamError, PolarityError, cic2, cic2_centre, d_from_fd, measure, read_bitstream, read_fd, write_fd
from dsp.__main__ import main

ROOT = Path(__file__).resolve().parents[1]

FCLK = 10e6
RATIO = 64
FS = FCLK / RATIO
OUTPUTS = 8192
CLOCKS = (OUTPUTS + 2) * RATIO
BEAT_CENTRE = 2e6
GAIN = 4.1e6            # beat Hz per volt of VINP - VINN, each half
AMPLITUDE = 0.1414      # -20 dBV differential
F_IN = 5e3
START_PHASE = 0.3


def drive_integral(t, tones):
    total = np.zeros_like(t)
    for amplitude, frequency, phase in tones:
        omega = 2 * np.pi * frequency
        total += amplitude / omega * (np.cos(phase) - np.cos(omega * t + phase))
    return total


def quantizer_fd(seed, noise_rms, tones=((AMPLITUDE, F_IN, START_PHASE),)):
    """FD0..FD3 of an ideal beat quantizer driven by a sum of sines.

    Each half's beat phase, in quarter turns, advances by 4 f_beat / FCLK a
    clock plus a white step of noise_rms / sqrt(2), so that D carries white
    noise of noise_rms. Even quarter turns toggle the I mixer, odd ones the
    Q mixer, and each FDC counts its mixer's transitions in a clock."""
    rng = np.random.default_rng(seed)
    t = np.arange(CLOCKS + 1) / FCLK
    drive = drive_integral(t, tones)
    lines = []
    for sign in (-1, 1):
        ideal = 4 * (BEAT_CENTRE * t + sign * GAIN * drive)
        steps = np.diff(ideal) + rng.normal(0.0, noise_rms / math.sqrt(2), CLOCKS)
        phase = rng.uniform() + np.concatenate(([0.0], np.cumsum(steps)))
        in_phase = np.diff(np.floor(phase / 2))
        quadrature = np.diff(np.floor((phase - 1) / 2))
        assert in_phase.min() >= 0 and quadrature.min() >= 0
        assert in_phase.max() <= 1 and quadrature.max() <= 1
        lines += [in_phase, quadrature]
    return np.stack(lines, axis=1).astype(np.int64)


def cic_power(f):
    x = np.pi * np.asarray(f, dtype=np.float64) / FCLK
    sine = np.sin(x)
    safe = np.where(np.abs(sine) < 1e-12, 1.0, sine)
    gain = np.where(np.abs(sine) < 1e-12, 1.0, np.sin(RATIO * x) / (RATIO * safe))
    return gain**4


def expected_amplitude(amplitude, frequency):
    """D's amplitude for an input sine, through the clock's average and the
    CIC's droop."""
    return 8 * GAIN * amplitude / FCLK * np.sinc(frequency / FCLK) * math.sqrt(cic_power(frequency))


def expected_noise(noise_rms, low, high, points=8001):
    """In-band power of D's white noise and of both halves' first-order
    shaped quantization (uniform, 1/12 count^2 each), with every alias that
    the decimation folds onto low..high."""
    f = np.linspace(low, high, points)
    aliases = f[:, None] + FS * np.arange(RATIO)[None, :]
    gain = cic_power(aliases)
    white = 2 * noise_rms**2 / FCLK * gain.sum(axis=1)
    shaped = 2 * (2 / 12) / FCLK * (4 * np.sin(np.pi * aliases / FCLK) ** 2 * gain).sum(axis=1)
    density = white + shaped
    return float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(f)))


def expected_sndr(noise_rms, result, distortion=0.0):
    signal = expected_amplitude(AMPLITUDE, F_IN) ** 2 / 2
    noise = expected_noise(noise_rms, result["noise_from_hz"], result["noise_to_hz"])
    return 10 * math.log10(signal / (noise + distortion))


def decimated(fd):
    return cic2(d_from_fd(fd), RATIO)


def input_phase_at_first_output():
    # D[n] averages the input over clock n, centred half a clock in
    centre = (cic2_centre(RATIO) + 0.5) / FCLK
    return START_PHASE + 2 * math.pi * F_IN * centre


def tone_record(seed, count, fs, tones, noise_rms):
    rng = np.random.default_rng(seed)
    n = np.arange(count)
    y = rng.normal(0.0, noise_rms, count)
    for amplitude, frequency, phase in tones:
        y += amplitude * np.sin(2 * np.pi * frequency / fs * n + phase)
    return y


def white_in_band(noise_rms, result, fs):
    return noise_rms**2 * (result["noise_to_hz"] - result["noise_from_hz"]) / (fs / 2)


# known answers through the quantizer, the CIC and the FFT

@pytest.mark.parametrize("noise_rms, band, seed", [(0.04, 20e3, 11), (0.02, 20e3, 12), (0.01, 20e3, 13),
                                                   (0.04, 40e3, 14)])
def test_sndr_of_known_noise(noise_rms, band, seed):
    result = measure(decimated(quantizer_fd(seed, noise_rms)), FS, F_IN, band)
    assert result["sndr_db"] == pytest.approx(expected_sndr(noise_rms, result), abs=1.0)
    assert result["signal_amplitude"] == pytest.approx(expected_amplitude(AMPLITUDE, F_IN), rel=0.005)
    assert result["band_hz"] == band
    assert result["bin_hz"] == pytest.approx(FS / OUTPUTS)


def test_doubled_noise_power_falls_outside_the_tolerance():
    base = measure(decimated(quantizer_fd(21, 0.04)), FS, F_IN, 20e3)
    doubled = measure(decimated(quantizer_fd(21, 0.04 * math.sqrt(2))), FS, F_IN, 20e3)
    assert base["sndr_db"] == pytest.approx(expected_sndr(0.04, base), abs=1.0)
    assert doubled["sndr_db"] == pytest.approx(expected_sndr(0.04 * math.sqrt(2), doubled), abs=1.0)
    assert abs(doubled["sndr_db"] - expected_sndr(0.04, base)) > 1.0


def test_thd_of_a_known_third_harmonic():
    third = AMPLITUDE * 0.01
    tones = ((AMPLITUDE, F_IN, START_PHASE), (third, 3 * F_IN, 1.1))
    result = measure(decimated(quantizer_fd(31, 0.02, tones)), FS, F_IN, 20e3)
    ratio = expected_amplitude(third, 3 * F_IN) / expected_amplitude(AMPLITUDE, F_IN)
    assert result["thd_db"] == pytest.approx(20 * math.log10(ratio), abs=0.3)
    assert result["harmonics_dbc"][3] == pytest.approx(20 * math.log10(ratio), abs=0.3)
    assert result["worst_harmonic"] == 3
    distortion = expected_amplitude(third, 3 * F_IN) ** 2 / 2
    assert result["sndr_db"] == pytest.approx(expected_sndr(0.02, result, distortion), abs=1.0)
    assert result["snr_db"] == pytest.approx(expected_sndr(0.02, result), abs=1.0)


# polarity

def test_polarity_kept_passes_and_inverted_raises(tmp_path):
    fd = quantizer_fd(41, 0.02)
    phase = input_phase_at_first_output()
    result = measure(decimated(fd), FS, F_IN, 20e3, input_phase=phase)
    assert math.degrees(abs(math.remainder(result["signal_phase"] - phase, 2 * math.pi))) < 2.0

    inverted = fd[:, [2, 3, 0, 1]]
    with pytest.raises(PolarityError):
        measure(decimated(inverted), FS, F_IN, 20e3, input_phase=phase)
    assert measure(decimated(inverted), FS, F_IN, 20e3)["sndr_db"] == pytest.approx(result["sndr_db"], abs=0.01)


@pytest.mark.parametrize("offset_deg, passes", [(80, True), (-80, True), (100, False), (-100, False)])
def test_polarity_limit_is_90_degrees(offset_deg, passes):
    y = decimated(quantizer_fd(42, 0.02))
    phase = input_phase_at_first_output() + math.radians(offset_deg)
    if passes:
        measure(y, FS, F_IN, 20e3, input_phase=phase)
    else:
        with pytest.raises(PolarityError):
            measure(y, FS, F_IN, 20e3, input_phase=phase)


# spectrum picks and folding, on plain records

def test_harmonic_folded_from_above_fs_half_is_distortion():
    fs, f_in = 50e3, 9e3
    fifth = 10 ** (-50 / 20)
    y = tone_record(51, 4096, fs, ((1.0, f_in, 0.2), (fifth, 5 * f_in, 0.7)), 1e-4)
    result = measure(y, fs, f_in, 20e3)
    assert result["harmonics_dbc"][5] == pytest.approx(-50, abs=0.2)
    assert result["thd_db"] == pytest.approx(-50, abs=0.2)
    assert 3 not in result["harmonics_dbc"]


@pytest.mark.parametrize("second_dbc, third_dbc, worst", [(-50, -60, 2), (-60, -50, 3)])
def test_worst_harmonic_in_both_orders(second_dbc, third_dbc, worst):
    fs, f_in = FS, F_IN
    tones = ((1.0, f_in, 0.0), (10 ** (second_dbc / 20), 2 * f_in, 0.5), (10 ** (third_dbc / 20), 3 * f_in, 1.0))
    result = measure(tone_record(52, OUTPUTS, fs, tones, 1e-4), fs, f_in, 20e3)
    assert result["worst_harmonic"] == worst
    assert result["harmonics_dbc"][2] == pytest.approx(second_dbc, abs=0.2)
    assert result["harmonics_dbc"][3] == pytest.approx(third_dbc, abs=0.2)
    total = 10 ** (second_dbc / 10) + 10 ** (third_dbc / 10)
    assert result["thd_db"] == pytest.approx(10 * math.log10(total), abs=0.2)


@pytest.mark.parametrize("spur", [2.0, 0.5])
def test_signal_is_the_tone_at_f_in_not_the_largest(spur):
    fs, f_in, f_spur, noise_rms = FS, F_IN, 12.34e3, 1e-3
    result = measure(tone_record(53, OUTPUTS, fs, ((1.0, f_in, 0.0), (spur, f_spur, 0.4)), noise_rms), fs, f_in, 20e3)
    assert result["signal_amplitude"] == pytest.approx(1.0, rel=0.005)
    noise = spur**2 / 2 + white_in_band(noise_rms, result, fs)
    assert result["snr_db"] == pytest.approx(10 * math.log10(0.5 / noise), abs=0.2)


def test_dc_offset_changes_nothing():
    y = tone_record(54, OUTPUTS, FS, ((1.0, F_IN, 0.0),), 1e-3)
    plain = measure(y, FS, F_IN, 20e3)
    offset = measure(y + 0.7, FS, F_IN, 20e3)
    assert offset["sndr_db"] == pytest.approx(plain["sndr_db"], abs=0.01)
    assert plain["snr_db"] == pytest.approx(10 * math.log10(0.5 / white_in_band(1e-3, plain, FS)), abs=1.0)


def test_noise_bins_hold_the_white_density():
    noise_rms = 1e-3
    result = measure(tone_record(55, OUTPUTS, FS, ((1.0, F_IN, 0.0),), noise_rms), FS, F_IN, 20e3)
    bins = result["noise_bins"]
    assert min(bins) >= 6 and all(abs(k - round(F_IN / result["bin_hz"])) > 5 for k in bins)
    density = noise_rms**2 / (FS / 2)
    assert np.mean(result["power"][bins]) / result["bin_hz"] == pytest.approx(density, rel=0.1)


@pytest.mark.parametrize("kwargs, text", [
    (dict(f_in=25e3, band=20e3), "outside the band"),
    (dict(f_in=5e3, band=90e3), "above fs/2"),
    (dict(f_in=50.0, band=20e3), "too short"),
    (dict(f_in=-5e3, band=20e3), "positive"),
    (dict(f_in=5e3, band=20e3, harmonics=0), "harmonics"),
])
def test_measure_refuses_nonsense(kwargs, text):
    y = tone_record(55, OUTPUTS, FS, ((1.0, F_IN, 0.0),), 1e-3)
    with pytest.raises(ValueError, match=text):
        measure(y, FS, **kwargs)


def test_measure_refuses_a_short_record_and_bad_samples():
    with pytest.raises(ValueError, match="too short"):
        measure(tone_record(56, 128, FS, ((1.0, F_IN, 0.0),), 1e-3), FS, F_IN, 20e3)
    y = tone_record(56, OUTPUTS, FS, ((1.0, F_IN, 0.0),), 1e-3)
    y[100] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        measure(y, FS, F_IN, 20e3)


# d and the CIC

def test_d_sign_and_sum():
    fd = np.array([[1, 0, 0, 0], [0, 1, 0, 0], [0, 0, 1, 0], [0, 0, 0, 1], [0, 0, 1, 1], [1, 1, 0, 0], [1, 1, 0, 1]])
    assert d_from_fd(fd).tolist() == [-1, -1, 1, 1, 2, -2, -1]
    with pytest.raises(ValueError):
        d_from_fd(np.array([[0, 2, 0, 0]]))
    with pytest.raises(ValueError):
        d_from_fd(np.zeros((4, 3), dtype=int))


@pytest.mark.parametrize("ratio", [2, 5, 64])
def test_cic2_matches_its_triangle(ratio):
    d = np.random.default_rng(61).integers(-2, 3, 40 * ratio + ratio // 2)
    y = cic2(d, ratio)
    triangle = np.convolve(np.ones(ratio), np.ones(ratio)) / ratio**2
    full = np.convolve(d, triangle)
    centres = cic2_centre(ratio) + ratio * np.arange(len(d) // ratio - 2)
    assert y.shape == (len(d) // ratio - 2,)
    assert np.allclose(y, full[centres + ratio - 1], rtol=0, atol=1e-12)


def test_cic2_gain_is_one():
    assert np.array_equal(cic2(np.full(640, 0.75), 64), np.full(8, 0.75))


@pytest.mark.parametrize("d, ratio", [(np.ones(100), 1), (np.ones(100), 2.5), (np.ones(100), True),
                                      (np.ones(100), "4"), (np.ones(11), 4), (np.ones((50, 2)), 4),
                                      (np.array([1.0, np.inf] * 50), 4)])
def test_cic2_refuses_nonsense(d, ratio):
    with pytest.raises(ValueError):
        cic2(d, ratio)


# bitstream files

GOOD = ["0000", "1000", "0110", "0011", "1111", "0101"]


def bitstream_file(tmp_path, lines, header="# gonbeat fd fclk=10000000 n=6"):
    path = tmp_path / "record.fd"
    path.write_text("\n".join([header] + lines) + "\n")
    return path


def test_write_then_read_gives_the_same_bits(tmp_path):
    fd = np.random.default_rng(71).integers(0, 2, (1000, 4))
    path = tmp_path / "round.fd"
    write_fd(path, fd, FCLK)
    assert path.read_text().splitlines()[0] == "# gonbeat fd fclk=10000000 n=1000"
    back, fclk = read_bitstream(path)
    assert fclk == FCLK
    assert back.shape == (1000, 4) and np.array_equal(back, fd)
    assert np.array_equal(read_fd(bitstream_file(tmp_path, GOOD)), [[int(c) for c in line] for line in GOOD])


@pytest.mark.parametrize("header", ["# gonbeat fd fclk=10000000", "# gonbeat fd n=6", "gonbeat fd fclk=1e7 n=6",
                                    "# gonbeat fd fclk=-1e7 n=6", "# gonbeat fd fclk=abc n=6",
                                    "# gonbeat fd fclk=1e7 n=6 extra", "0000"])
def test_bad_header_raises(tmp_path, header):
    path = bitstream_file(tmp_path, GOOD, header)
    with pytest.raises(BitstreamError, match=f"{path}:1:"):
        read_fd(path)


@pytest.mark.parametrize("lines, line_number, text", [
    (GOOD[:4], 6, "truncated, 4 of n=6"),
    (GOOD + ["0000"], 8, "past n=6"),
    (GOOD[:2] + ["01x0"] + GOOD[3:], 4, "other than 0 and 1"),
    (GOOD[:2] + ["010"] + GOOD[3:], 4, "not four FD bits"),
    (GOOD[:2] + ["01100"] + GOOD[3:], 4, "not four FD bits"),
    (GOOD[:2] + [""] + GOOD[3:], 4, "not four FD bits"),
    (GOOD[:2] + ["0 10"] + GOOD[3:], 4, "other than 0 and 1"),
])
def test_damaged_bitstream_raises(tmp_path, lines, line_number, text):
    path = bitstream_file(tmp_path, lines)
    with pytest.raises(BitstreamError, match=f"{path}:{line_number}: .*{text}"):
        read_fd(path)


def test_cut_mid_line_and_missing_file_raise(tmp_path):
    path = bitstream_file(tmp_path, GOOD)
    path.write_bytes(path.read_bytes()[:-3])
    with pytest.raises(BitstreamError, match=f"{path}:7: .*not four FD bits"):
        read_fd(path)
    with pytest.raises(BitstreamError, match=f"{tmp_path / 'absent.fd'}: cannot read"):
        read_fd(tmp_path / "absent.fd")


# command line

def test_command_line_measures_a_file(tmp_path, capsys):
    path = tmp_path / "sine.fd"
    write_fd(path, quantizer_fd(81, 0.02), FCLK)
    phase = input_phase_at_first_output()
    assert main([str(path), "--fin", "5000", "--band", "20000", "--ratio", str(RATIO), "--phase", str(phase)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    reference = measure(decimated(quantizer_fd(81, 0.02)), FS, F_IN, 20e3)
    assert float(printed["sndr_db"]) == pytest.approx(reference["sndr_db"], abs=1e-3)
    assert {"snr_db", "thd_db"} <= printed.keys()


def test_command_line_fails_on_an_inverted_or_truncated_file(tmp_path, capsys):
    path = tmp_path / "inverted.fd"
    write_fd(path, quantizer_fd(82, 0.02)[:, [2, 3, 0, 1]], FCLK)
    arguments = ["--fin", "5000", "--band", "20000", "--ratio", str(RATIO), "--phase", str(input_phase_at_first_output())]
    assert main([str(path)] + arguments) == 1
    assert "inverted" in capsys.readouterr().err

    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-10]) + "\n")
    run = subprocess.run([sys.executable, "-m", "dsp", str(path)] + arguments, cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert f"{path}:" in run.stderr and "truncated" in run.stderr
    assert "sndr_db" not in run.stdout
