import re
from pathlib import Path

import numpy as np

import spicerun


def controller_parameter(name):
    """A localparam of rtl/cal_ctrl.sv: a real, or a sized decimal."""
    text = (spicerun.ROOT / "rtl/cal_ctrl.sv").read_text()
    found = re.search(rf"localparam (?:real|logic \[\d+:0\]) {name}\s*=\s*(?:\d+'d)?([0-9.]+)\s*;", text)
    if not found:
        raise spicerun.SimError(f"rtl/cal_ctrl.sv has no localparam {name} with a plain value")
    return float(found.group(1))


def controller_threshold():
    """THRESHOLD of rtl/cal_ctrl.sv, from its measured trim step: a count
    above it clears the trial bit."""
    value = {name: controller_parameter(name) for name in ("STEP_MHZ", "CENTRE_MHZ", "COUNTS_PER_MHZ")}
    return int(value["COUNTS_PER_MHZ"] * (value["CENTRE_MHZ"] + value["STEP_MHZ"] / 2))


THRESHOLD = controller_threshold()

COUNTS_PER_MHZ = 6.4    # per half, 16 cycles at 10 MHz
BRANCH = 2              # counts either side of the threshold: both ways
VCM = 0.30
SETTLE, WINDOW = 0.1e-6, 0.3e-6   # VTUNE settles in some 10 ns (10 tau = 0.1 us); 0.3 us holds 4 to 12 periods

RING = """
.include $ROOT/benches/drivers.sp
VDD vdd 0 {vdd}
VHI hi 0 {vhi}
VCMS vcms 0 %(vcm)g
RCM vcms vcm 1k
RINP vinps vinp 1k
RINN vinns vinn 1k
VCA cals 0 0
VEN ens 0 {vhi}
VT0 t0s 0 {b0*vhi}
VT1 t1s 0 {b1*vhi}
VT2 t2s 0 {b2*vhi}
VT3 t3s 0 {b3*vhi}
XDCA cals cal hi 0 drv12
XDEN ens en hi 0 drv12
XDT0 t0s t0 hi 0 drv12
XDT1 t1s t1 hi 0 drv12
XDT2 t2s t2 hi 0 drv12
XDT3 t3s t3 hi 0 drv12
XIS vinp vinn vcm cal en xp xn xr hi 0 in_short
CWX xp 0 5f
CWXR xr 0 5f
CWR vcm 0 20f
.ic v(xv.xr.a0)={vdd} v(xv.xr.b0)=0
* klu: the extracted vco's coupling capacitors fill in Sparse's factors
.options method=gear reltol=1e-4 klu
""" % {"vcm": VCM}
# the vco instance of each ring (P and N behind in_short's pass switches,
# the replica behind its own) and its tap load: the input inverters of the mixers that it drives
MIXER_INPUT = "XL{k}N l{k} ph 0 0 sg13_lv_nmos w=0.15u l=0.13u\nXL{k}P l{k} ph vdd vdd sg13_lv_pmos w=0.30u l=0.13u\n"
VCO = {"p": "XV xp t0 t1 t2 t3 0 en vdd 0 ph ph90 vco\nCWP ph 0 5f\n" + "".join(MIXER_INPUT.format(k=k) for k in range(2)),
       "n": "XV xn t0 t1 t2 t3 0 en vdd 0 ph ph90 vco\nCWP ph 0 5f\n" + "".join(MIXER_INPUT.format(k=k) for k in range(2)),
       "r": "XV xr 0 0 0 hi en en vdd 0 ph ph90 vco\nCWP ph 0 15f\nCWQ ph90 0 15f\n"
            + "".join(MIXER_INPUT.format(k=k) for k in range(4))
            + "".join(MIXER_INPUT.format(k=k + 4).replace(" ph ", " ph90 ") for k in range(4))}
SEED_OFFSET = {"p": 1, "n": 2, "r": 3}


def ring_header(folder, ring, vdd=None, temp=None):
    """The corner header with this ring's own seed (and, for the held-code
    case, another supply and temperature).

    The P, N and replica rings are three instances with independent
    mismatch. Each ring is simulated alone (one ring a deck), so each deck
    takes the sample's seed s from signoff's header and uses 1000 s + 1, + 2
    or + 3: fixed for the sample, different for each ring. The nominal
    corners have no mismatch models, so the seed changes nothing there."""
    text = Path(spicerun.env("SIGNOFF_HEADER")).read_text()
    found = re.search(r"^\.option seed=(\d+)", text, re.M)
    seed = int(found.group(1)) if found else 0
    text = re.sub(r"^\.option seed=\d+.*$", "", text, flags=re.M)
    if vdd is not None:
        text, n = re.subn(r"^\.param vdd=.*$", f".param vdd={vdd}", text, flags=re.M)
        if n != 1:
            raise spicerun.SimError("the header has no single .param vdd line")
    if temp is not None:
        text, n = re.subn(r"^\.temp .*$", f".temp {temp}", text, flags=re.M)
        if n != 1:
            raise spicerun.SimError("the header has no single .temp line")
    path = Path(folder) / f"header_{ring}.spice"
    path.write_text(f".option seed={1000 * seed + SEED_OFFSET[ring]}\n" + text)
    return str(path)


def bits(code):
    return " ".join(f"b{b}={(code >> b) & 1}" for b in range(4))


def freq(t, v, level, t_from, t_to):
    """Frequency from rising crossings of level inside [t_from, t_to]."""
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    tc = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    tc = tc[(tc >= t_from) & (tc <= t_to)]
    if len(tc) < 4:
        raise spicerun.SimError(f"only {len(tc)} crossings between {t_from:.3g} and {t_to:.3g} s: no oscillation")
    # the period is the slope of a line through every crossing, so that the
    # interpolation error of the two end crossings does not set it
    return 1.0 / np.polyfit(np.arange(len(tc)), tc, 1)[0]


class Rings:
    """Runs the three-ring decks of one corner and sample in one folder."""

    def __init__(self, folder, vhi=None, vdd=None, temp=None):
        """vhi: the 1.2 V rail on the switch gates (default: the corner's);
        vdd, temp: another supply and temperature than the corner's."""
        self.folder, self.corner, self.n = folder, spicerun.corner(), 0
        self.vhi, self.vdd, self.temp = vhi or self.corner["vddd"], vdd, temp

    def run(self, code, ring, points):
        """Frequencies (Hz) of one ring ('p', 'n' or 'r') at each point.

        points: list of (vinp, vinn); each holds SETTLE then WINDOW."""
        self.n += 1
        name = f"ring{self.n:02d}_{ring}"
        vdd = self.vdd or self.corner["vdd"]
        seg = SETTLE + WINDOW
        pwl_p, pwl_n = [], []
        for k, (vp, vn) in enumerate(points):
            t0 = k * seg
            pwl_p += [f"{t0 + (10e-9 if k else 0):.6e} {vp}", f"{t0 + seg:.6e} {vp}"]
            pwl_n += [f"{t0 + (10e-9 if k else 0):.6e} {vn}", f"{t0 + seg:.6e} {vn}"]
        body = (f".param {bits(code)} vhi={self.vhi}\n" + RING + VCO[ring] + "\n"
                + f"VINP vinps 0 pwl({' '.join(pwl_p)})\nVINN vinns 0 pwl({' '.join(pwl_n)})\n"
                + ".control\nsave ph\n"
                + f"tran 1n {len(points) * seg:.6e} 0 0.2n\n"
                + "wrdata ring.txt ph\n.endc\n")
        (self.folder / name).mkdir(parents=True, exist_ok=True)
        text = spicerun.deck(f"trim search: ring {ring}, code {code}", body,
                             header=ring_header(self.folder / name, ring, self.vdd, self.temp))
        folder, _ = spicerun.run(self.folder, name, text, outputs=("ring.txt",))
        data = np.loadtxt(folder / "ring.txt")
        t, v = data[:, 0], data[:, 1]
        return [freq(t, v, vdd / 2, k * seg + SETTLE, (k + 1) * seg) for k in range(len(points))]

    def pair(self, code, points):
        """P and N at one code: {'p': [...], 'n': [...]}."""
        return {"p": self.run(code, "p", points), "n": self.run(code, "n", points)}

    def count(self, f_ref, fp, fn):
        return int(round(COUNTS_PER_MHZ * ((fp - f_ref) + (fn - f_ref)) / 1e6))


def search(rings):
    """The controller's search on transistors, both branches near the threshold.

    Returns (f_ref, {code: (f_P, f_N)} at zero input, reachable final codes,
    the untrimmed pair offset f_P - f_N at code 1000 in Hz)."""
    f_ref = rings.run(8, "r", [(VCM, VCM)])[0]
    first = rings.pair(8, [(VCM, VCM)])
    table = {8: (first["p"][0], first["n"][0])}

    def at(code):
        if code not in table:
            got = rings.pair(code, [(VCM, VCM)])
            table[code] = (got["p"][0], got["n"][0])
        return table[code]

    finals = set()

    def step(code, bit):
        trial = code | (1 << bit)
        n = rings.count(f_ref, *at(trial))
        choices = []
        if n <= THRESHOLD + BRANCH:
            choices.append(trial)                 # kept
        if n > THRESHOLD - BRANCH:
            choices.append(trial & ~(1 << bit))   # cleared
        for c in choices:
            if bit == 0:
                finals.add(c)
            else:
                step(c, bit - 1)

    step(8, 3)
    return f_ref, table, sorted(finals), first["p"][0] - first["n"][0]


def nominal(rings, f_ref, table):
    """The code that the controller reaches with exact counts (no branching)."""
    code = 8
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if trial not in table:
            got = rings.pair(trial, [(VCM, VCM)])
            table[trial] = (got["p"][0], got["n"][0])
        code = trial if rings.count(f_ref, *table[trial]) <= THRESHOLD else trial & ~(1 << bit)
    return code
