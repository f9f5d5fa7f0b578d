import math

import numpy as np

# minimum 4-term Blackman-Harris: its sidelobes stay under -92 dB, so a
# tone's leakage past its own bins is below the noise of a 60 to 90 dB
# record, and its main lobe is 4 bins each side
WINDOW = (0.35875, 0.48829, 0.14128, 0.01168)
SPAN = 5                # an off-bin tone's main lobe reaches 4.5 bins from its nearest bin
LOWEST_NOISE_BIN = SPAN + 1
LEAST_SIGNAL_BIN = 16
LEAST_NOISE_BINS = 16
FILL_REACH = 8


class PolarityError(Exception):
    pass


def blackman_harris(count):
    phase = 2 * np.pi * np.arange(count) / count
    return sum((-1) ** k * a * np.cos(k * phase) for k, a in enumerate(WINDOW))


def folded(frequency, fs):
    frequency = math.fmod(frequency, fs)
    return fs - frequency if frequency > fs / 2 else frequency


def lobe(centre, low, high):
    return set(range(max(centre - SPAN, low), min(centre + SPAN, high) + 1))


def fill_gaps(power, clean, low, high):
    """Noise power of each bin in low..high: clean bins as they are, the
    others the mean of the clean bins within FILL_REACH of them."""
    noise = power.copy()
    clean_bins = np.array(sorted(clean))
    for k in range(low, high + 1):
        if k in clean:
            continue
        near = clean_bins[np.abs(clean_bins - k) <= FILL_REACH]
        if near.size == 0:
            near = clean_bins[np.argsort(np.abs(clean_bins - k), kind="stable")[:2 * FILL_REACH]]
        noise[k] = power[near].mean()
    return noise


def measure(y, fs, f_in, band, input_phase=None, harmonics=9):
    """SNDR, SNR and THD of a sine at f_in in the decimated record y (rate
    fs), over the bins from LOWEST_NOISE_BIN up to band. Harmonics 2 to
    harmonics, folded into 0..fs/2, count as distortion where they land in
    the band clear of the signal.

    input_phase is the phase in radians of the input sine at y[0]; the
    measured one (signal_phase, of a sine) must lie within 90 degrees of
    it, else PolarityError."""
    y = np.asarray(y, dtype=np.float64)
    if y.ndim != 1:
        raise ValueError(f"y must be one-dimensional, not of shape {y.shape}")
    if not np.isfinite(y).all():
        raise ValueError("y holds a value that is not finite")
    for name, value in (("fs", fs), ("f_in", f_in), ("band", band)):
        if not (isinstance(value, (int, float, np.number)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive frequency, not {value!r}")
    if isinstance(harmonics, bool) or not isinstance(harmonics, (int, np.integer)) or harmonics < 1:
        raise ValueError(f"harmonics must be an integer of at least 1, not {harmonics!r}")
    if band > fs / 2:
        raise ValueError(f"band {band:g} Hz lies above fs/2 = {fs / 2:g} Hz")
    if f_in >= band:
        raise ValueError(f"f_in {f_in:g} Hz lies outside the band of {band:g} Hz")

    count = y.size
    bin_hz = fs / count
    signal_bin = int(round(f_in / bin_hz))
    top = int(math.floor(band / bin_hz + 1e-9))
    if f_in / bin_hz < LEAST_SIGNAL_BIN:
        raise ValueError(f"record of {count} samples too short: f_in {f_in:g} Hz is {f_in / bin_hz:.1f} bins of "
                         f"{bin_hz:g} Hz, at least {LEAST_SIGNAL_BIN} needed")
    if signal_bin + SPAN > top:
        raise ValueError(f"f_in {f_in:g} Hz: its bins reach past the band of {band:g} Hz")

    window = blackman_harris(count)
    centred = y - y.mean()
    spectrum = np.fft.rfft(window * centred)
    power = 2 * np.abs(spectrum) ** 2 / (count * np.sum(window**2))

    signal = lobe(signal_bin, LOWEST_NOISE_BIN, top)
    distortion = {}
    for order in range(2, harmonics + 1):
        frequency = folded(order * f_in, fs)
        centre = int(round(frequency / bin_hz))
        if frequency > band or centre - SPAN <= LOWEST_NOISE_BIN or abs(centre - signal_bin) <= 2 * SPAN:
            continue
        distortion[order] = lobe(centre, LOWEST_NOISE_BIN, top) - signal
    harmonic = set().union(*distortion.values())
    clean = set(range(LOWEST_NOISE_BIN, top + 1)) - signal - harmonic
    if len(clean) < LEAST_NOISE_BINS:
        raise ValueError(f"only {len(clean)} noise bins in the band, at least {LEAST_NOISE_BINS} needed")
    noise_floor = fill_gaps(power, clean, LOWEST_NOISE_BIN, top)

    def excess(bins):
        bins = sorted(bins)
        return max(float(np.sum(power[bins] - noise_floor[bins])), 0.0)

    signal_power = excess(signal)
    if signal_power <= 0:
        raise ValueError(f"no tone at f_in {f_in:g} Hz above the noise")
    harmonic_power = {order: excess(bins) for order, bins in distortion.items()}
    distortion_power = excess(harmonic) if harmonic else 0.0
    noise_power = float(np.sum(power[LOWEST_NOISE_BIN:top + 1])) - signal_power - distortion_power

    tone = np.sum(window * centred * np.exp(-2j * np.pi * f_in / fs * np.arange(count)))
    phase = math.remainder(float(np.angle(tone)) + math.pi / 2, 2 * math.pi)
    if input_phase is not None:
        error = math.remainder(phase - input_phase, 2 * math.pi)
        if abs(error) > math.pi / 2:
            raise PolarityError(f"the tone at {f_in:g} Hz is {math.degrees(error):+.1f} degrees from the input's phase: "
                                f"the output is inverted or the delay is wrong")

    def db(ratio):
        return 10 * math.log10(ratio) if ratio > 0 else -math.inf

    worst = max(harmonic_power, key=lambda order: harmonic_power[order], default=None)
    return {
        "sndr_db": db(signal_power / (noise_power + distortion_power)),
        "snr_db": db(signal_power / noise_power),
        "thd_db": db(distortion_power / signal_power),
        "signal_amplitude": math.sqrt(2 * signal_power),
        "signal_phase": phase,
        "harmonics_dbc": {order: db(value / signal_power) for order, value in harmonic_power.items()},
        "worst_harmonic": worst,
        "band_hz": band,
        "noise_from_hz": (LOWEST_NOISE_BIN - 0.5) * bin_hz,
        "noise_to_hz": (top + 0.5) * bin_hz,
        "bin_hz": bin_hz,
        "power": power[:top + 1],
        "noise_bins": sorted(clean),
    }
