import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

VCM = 0.30
VIN_LOW, VIN_HIGH = 0.25, 0.35
DV = 2e-3
AMPLITUDE = 0.1414
BAND = 20e3
RECORD = 2 ** 17 / 10e6
LOW_10HZ = 10.0
TAP_LOAD = "10f"
NODES = 16
ETA = 0.75
BOLTZMANN = 1.380649e-23
MOS = ("pmos", "nmos", "latch")

# transient: one vco a deck, trapezoidal with tight tolerances; gear at
# reltol 1e-4 is some 400 ppm off in frequency, more than the effects
# measured. KLU for the extracted vco's coupling capacitors (the .noise deck
# keeps Sparse: KLU breaks .noise)
SETTLE, REF_STOP, PERIODS, TMAX = 0.15e-6, 0.85e-6, 10, 0.2e-9
OPTIONS = "method=trap reltol=1e-5 klu"
JOBS = 3

NOISE_POINTS = 10
NOISE_STOP = 100e6
WHITE_FROM, WHITE_TO = 1e6, 10e6
FLICKER_TO = 1e3


def lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def subckts(text):
    found, current = {}, None
    for line in lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            current = [line]
            found[line.split()[1].lower()] = current
        elif word == ".ends" and current is not None:
            current.append(line)
            current = None
        elif current is not None:
            current.append(line)
    return found


def nets_model(line, known):
    """An instance line's nets and its model: the last word before the
    parameters, or the last that names a known subcircuit."""
    words = [w for w in line.split()[1:] if "=" not in w]
    for k in range(len(words) - 1, -1, -1):
        if words[k].lower() in known:
            return [w.lower() for w in words[:k]], words[k].lower()
    return [w.lower() for w in words[:-1]], words[-1].lower()


class Target:
    """One ring device, found by its model and terminals rather than its name,
    so that an extracted vco with other instance names still yields it."""

    def __init__(self, label, model, gate, drain, source):
        self.label, self.model = label, model
        self.gate, self.drain, self.source = (n.lower() if n else None for n in (gate, drain, source))

    def matches(self, nets, model):
        if model != self.model:
            return False
        if self.gate is None:
            return set(nets[:2]) == {self.drain, self.source}
        return len(nets) == 4 and nets[1] == self.gate and {nets[0], nets[2]} == {self.drain, self.source}


RING = [f"A{i}" for i in range(8)] + [f"B{i}" for i in range(8)]


def ring_devices(kind):
    """The 16 devices of one kind, one a ring node: each node's PMOS and
    NMOS drive the next node, its latch holds it against the other half."""
    out = []
    for k, node in enumerate(RING):
        after, other = RING[(k + 1) % 16], RING[(k + 8) % 16]
        if kind == "pmos":
            out.append(Target(f"pmos_{node.lower()}", "sg13_lv_pmos", node, after, "VDD"))
        elif kind == "nmos":
            out.append(Target(f"nmos_{node.lower()}", "sg13_lv_nmos", node, after, "VTUNE"))
        else:
            out.append(Target(f"latch_{node.lower()}", "sg13_lv_nmos", other, node, "VTUNE"))
    return out


DEVICES = {kind: ring_devices(kind) for kind in MOS}
PMOS_A, NMOS_A, LATCH_A = (DEVICES[kind][2] for kind in MOS)
RFF_A = Target("rff_a2", "rhigh", None, "A2", "B3")


class Cells:
    """The cells as signoff hands them over, with the vco that holds them."""

    def __init__(self):
        netlist = spicerun.env("SIGNOFF_NETLIST")
        self.table = subckts(Path(netlist).read_text())
        self.flat = spicerun.flat_vco(netlist)
        # a drawn vco is one flat cell: the tune network's own noise then
        # comes from its schematic
        self.tune_text = ""
        if "tune_net" not in self.table:
            self.tune_text = (spicerun.ROOT / "analog/tune_net.sp").read_text()

    def local(self, target):
        """The target with its ring nets as a flat vco names them."""
        if not self.flat:
            return target
        rename = {n: n if n in ("vdd", "vss", "vtune") else f"xr_{n}" for n in
                  (target.gate, target.drain, target.source) if n}
        return Target(target.label, target.model, rename.get(target.gate), rename[target.drain],
                      rename[target.source])

    def children(self, name):
        for line in self.table[name][1:-1]:
            if line[0].lower() == "x":
                model = nets_model(line, self.table)[1]
                if model in self.table:
                    yield line.split()[0].lower(), model

    def chain(self, target, name):
        """The lines of a resistor drawn as pieces in series, from its drain
        end to its source end through nets that nothing else reaches."""
        pieces = [line for line in self.table[name][1:-1]
                  if line[0].lower() in "xr" and nets_model(line, self.table)[1] == target.model]
        ends = {}
        for line in pieces:
            for net in nets_model(line, self.table)[0][:2]:
                ends.setdefault(net, []).append(line)
        inner = {net for net, lines in ends.items() if len(lines) == 2 and net.startswith("net_")}
        for first in ends.get(target.drain, []):
            found, net, line = [first], target.drain, first
            while True:
                a, b = nets_model(line, self.table)[0][:2]
                net = b if a == net else a
                if net == target.source:
                    return found
                if net not in inner:
                    break
                line = next(x for x in ends[net] if x is not line)
                found.append(line)
        return []

    def find(self, target, name="vco", path=()):
        """(subcircuit, instance path from the vco, matching lines)."""
        target = self.local(target)
        hits = [line for line in self.table[name][1:-1]
                if line[0].lower() in "xmr" and target.matches(*nets_model(line, self.table))]
        if not hits and target.gate is None and self.flat:
            hits = self.chain(target, name)
        if hits:
            return name, path, hits
        for instance, model in self.children(name):
            found = self.find(target, model, path + (instance,))
            if found:
                return found
        if name == "vco":
            raise spicerun.SimError(f"{target.label}: no device with these terminals in the vco")
        return None

    def variant(self, target, dv, tag):
        """Subcircuits vco_TAG (and every level down to the device) in which
        every line that matches, each finger of an extracted device, takes
        its gate (or a resistor its far end) behind one DC source of dv."""
        home, path, hits = self.find(target)
        target = self.local(target)
        chain = ["vco"]
        for step in path:
            chain.append(dict(self.children(chain[-1]))[step])
        net = target.gate or target.source
        out = []
        for level, name in enumerate(chain):
            for line in self.table[name]:
                words = line.split()
                head = words[0].lower()
                if head == ".subckt":
                    words[1] = f"{name}_{tag}"
                elif head == ".ends":
                    words = words[:1]
                elif level < len(path) and head == path[level]:
                    words = [f"{w}_{tag}" if w.lower() == chain[level + 1] else w for w in words]
                elif name == home and line in hits:
                    ends = [w.lower() for w in words[1:3]]
                    if target.gate:
                        words[2] = f"{net}_dv"
                    elif net in ends:
                        words[1 + ends.index(net)] = f"{net}_dv"
                out.append(" ".join(words))
                if head == ".subckt" and name == home:
                    out.append(f"VDV_{tag} {net}_dv {net} dc {dv:.6g}")
        return "\n".join(out)


def runs():
    """(tag, perturbed device, dv, VIN) of every ring deck: each device one
    way, and the A2 devices the other way too for the curvature."""
    out = [("ref", None, 0.0, VCM), ("zero", PMOS_A, 0.0, VCM),
           ("vin_low", None, 0.0, VIN_LOW), ("vin_high", None, 0.0, VIN_HIGH), (f"{RFF_A.label}_up", RFF_A, DV, VCM)]
    for kind in MOS:
        out += [(f"{target.label}_up", target, DV, VCM) for target in DEVICES[kind]]
        out.append((f"{kind}_a2_down", DEVICES[kind][2], -DV, VCM))
    return out


def ring_deck(cells, tag, target, dv, vin, stop):
    inner = "xv.xr"
    body = ["VDD vdd 0 {vdd}", "VHI hi 0 {vddd}", f"VIN vin 0 {vin}"]
    name = "vco"
    if target is not None:
        body.append(cells.variant(target, dv, tag))
        name = f"vco_{tag}"
    # the zero-volt deck starts from the other state, so that it reaches the
    # periodic solution along another path than the reference
    high, low = ("b0", "a0") if tag == "zero" else ("a0", "b0")
    saves = [f"v({inner}.a6)", "v(xv.vtune)", "i(vdd)"]
    body += [f"XV vin 0 0 0 hi 0 hi vdd 0 ph q {name}", f"CPH ph 0 {TAP_LOAD}", f"CQ q 0 {TAP_LOAD}",
             f".ic v({inner}.{high})={{vdd}} v({inner}.{low})=0", f".options {OPTIONS}",
             ".control", "save " + " ".join(saves), f"tran 0.1n {stop:.6g} 0 {TMAX:.6g}",
             "wrdata ring.txt " + " ".join(saves), "rusage all", ".endc"]
    return spicerun.deck(f"ring_noise: vco {tag}", "\n".join(body))


def run_decks(folder, decks):
    """Run (name, text, output) decks, JOBS at once; {name: folder}."""
    pending, running, done = list(decks), [], {}
    while pending or running:
        while pending and len(running) < JOBS:
            name, text, output = pending.pop(0)
            running.append((name, output) + spicerun.start(folder, name, text))
        name, output, path, process = running.pop(0)
        spicerun.finish(path, process, name, outputs=(output,))
        done[name] = path
    return done


def rings(cells, folder, vdd):
    """The reference ring first, for its bias and a window of PERIODS
    periods; then every other deck over that window. Returns the window,
    the crossing level and {tag: (t, v(a6), vtune, i(vdd))}."""
    def load(path):
        data = np.loadtxt(path / "ring.txt")
        return data[:, 0], data[:, 1], data[:, 3], data[:, 5]

    tag, target, dv, vin = runs()[0]
    waves = {tag: load(run_decks(folder, [(tag, ring_deck(cells, tag, target, dv, vin, REF_STOP), "ring.txt")])[tag])}
    t, a6, vtune, _ = waves["ref"]
    level = (vdd + float(np.mean(vtune[t >= SETTLE]))) / 2
    f0 = frequency(t, a6, level, SETTLE, REF_STOP)
    stop = min(REF_STOP, SETTLE + PERIODS / f0)
    decks = [(tag, ring_deck(cells, tag, target, dv, vin, stop), "ring.txt") for tag, target, dv, vin in runs()[1:]]
    for tag, path in run_decks(folder, decks).items():
        waves[tag] = load(path)
    return (SETTLE, stop), level, waves


def frequency(t, v, level, start, stop):
    """Frequency from a least-squares fit of the rising and the falling
    crossing times, each edge with its own offset and both with one period."""
    rows, times = [], []
    for edge, (before, after) in enumerate(((v[:-1] < level, v[1:] >= level), (v[:-1] > level, v[1:] <= level))):
        i = np.nonzero(before & after)[0]
        tc = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        tc = tc[(tc >= start) & (tc <= stop)]
        rows += [(n, 1 - edge, edge) for n in range(len(tc))]
        times += list(tc)
    if len(times) < 8:
        raise spicerun.SimError(f"{len(times)} crossings from {start:.3g} to {stop:.3g} s: the ring does not run")
    period = np.linalg.lstsq(np.array(rows, float), np.array(times), rcond=None)[0][0]
    return 1 / period


def device_lines(cells, target, tag, nodes):
    """The target's lines, each finger, on the test nodes {drain, gate,
    source, bulk}; the bulk follows the ring's supply nets."""
    supply = {"vdd": "vdd", "vss": "0", "vtune": nodes["source"]}
    out = []
    hits = cells.find(target)[2]
    target = cells.local(target)
    for k, line in enumerate(hits):
        words = line.split()
        nets, model = nets_model(line, cells.table)
        params = [w for w in words if "=" in w]
        if target.gate is None:
            named = {target.drain: nodes["drain"], target.source: nodes["source"]}
            ends = [named.get(n, f"{tag}_{n}") for n in nets[:2]]
            out.append(" ".join([f"X{tag}{k}"] + ends + [supply.get(nets[2], "0"), model] + params))
        else:
            ends = (nodes["drain"], nodes["source"])
            drain, source = ends if nets[0] == target.drain else ends[::-1]
            bulk = supply.get(nets[3], "0")
            out.append(" ".join([f"X{tag}{k}", drain, nodes["gate"], source, bulk, model] + params))
    return out


def noise_deck(cells, vdd, vtune):
    """Every device at its on-bias (gate at the far rail, drain at mid swing)
    and the tune network at the ring's VTUNE, each with its own sources."""
    mid = (vdd + vtune) / 2
    body = [cells.tune_text, "VDD vdd 0 {vdd}", "VHI hi 0 {vddd}"]
    grid = f"dec {NOISE_POINTS} 10 {NOISE_STOP:.6g}"
    control = []
    for target, gate, source in ((PMOS_A, vtune, None), (NMOS_A, vdd, vtune), (LATCH_A, vdd, vtune)):
        kind = target.label
        source_node = "vdd" if source is None else f"s_{kind}"
        body += [f"VG_{kind} g_{kind} 0 dc {gate:.6g} ac 1", f"VD_{kind} h_{kind} 0 dc {mid:.6g}",
                 f"LD_{kind} h_{kind} d_{kind} 1e12", f"II_{kind} 0 d_{kind} dc 0 ac 1"]
        if source is not None:
            body.append(f"VS_{kind} s_{kind} 0 dc {source:.6g}")
        body += device_lines(cells, target, kind, {"drain": f"d_{kind}", "gate": f"g_{kind}", "source": source_node})
        control += [f"noise v(d_{kind}) vg_{kind} {grid}", "setplot previous",
                    f"wrdata svg_{kind}.txt inoise_spectrum",
                    f"noise v(d_{kind}) ii_{kind} {grid}", "setplot previous",
                    f"wrdata sid_{kind}.txt inoise_spectrum"]
    # the feedforward resistor with half the ring's swing across it, more than
    # it carries on average, for an upper bound on its flicker noise
    body += [f"VR_rff h_rff 0 dc {(vdd - vtune) / 2:.6g} ac 1", "LR_rff h_rff r_rff 1e12"]
    body += device_lines(cells, RFF_A, "rff", {"drain": "r_rff", "source": "0"})
    control += [f"noise v(r_rff) vr_rff {grid}", "setplot previous", "wrdata svr_rff.txt onoise_spectrum"]

    body += [f"VIN vin 0 dc {VCM} ac 1", f"VTV h_tune 0 dc {vtune:.6g}", "LT h_tune vtn 1e12",
             "IZ 0 vtn dc 0 ac 0", "XT vin 0 0 0 hi 0 hi vtn vdd 0 tune_net"]
    control = (["op", "let ring_current = -i(vtv)", "wrdata op.txt ring_current"] + control
               + [f"noise v(vtn) vin {grid}", "setplot previous", "wrdata svin.txt inoise_spectrum onoise_spectrum",
                  "alter @vin[acmag] = 0", "alter @iz[acmag] = 1", f"ac {grid}",
                  "let zr = real(v(vtn))", "wrdata z.txt zr"])
    body += [".control"] + control + [".endc"]
    return spicerun.deck("ring_noise: device and tune network noise at the ring's bias", "\n".join(body))


def spectrum(path, name, column=1):
    """Frequencies and a power density (squared .noise density)."""
    data = np.loadtxt(path / name)
    return data[:, 0], data[:, column] ** 2


def white_floor(f, s):
    """The white floor of a spectrum, with a fitted flicker part taken out:
    a power law below FLICKER_TO, the floor between WHITE_FROM and WHITE_TO."""
    band = (f >= WHITE_FROM) & (f <= WHITE_TO)
    low = f <= FLICKER_TO
    white = float(np.min(s[band]))
    for _ in range(6):
        excess = s[low] - white
        if np.any(excess <= 0):
            break
        slope, intercept = np.polyfit(np.log(f[low]), np.log(excess), 1)
        white = float(np.median(s[band] - np.exp(intercept) * f[band] ** slope))
    if white <= 0:
        raise spicerun.SimError("a .noise spectrum has no white floor")
    return white


def integral(f, s, low, high):
    """Integral of s over [low, high], interpolated on a log-log scale."""
    if low < f[0] or high > f[-1]:
        raise spicerun.SimError(f"the .noise grid does not cover {low:.3g} to {high:.3g} Hz")
    x = np.linspace(math.log(low), math.log(high), 4001)
    y = np.exp(np.interp(x, np.log(f), np.log(s)) + x)
    return float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(x)))


def at(f, s, where):
    return float(np.exp(np.interp(math.log(where), np.log(f), np.log(s))))


def sensitivities(cells, folder, vdd):
    """f0, K, df/dV of each kind, the A against B side check and the
    numerics of the ring decks, in Hz, Hz/V, percent and ppm."""
    (start, stop), level, waves = rings(cells, folder, vdd)
    t, a6, vtune, supply = waves["ref"]
    f = {tag: frequency(w[0], w[1], level, start, stop) for tag, w in waves.items()}
    f0 = f["ref"]
    late = frequency(t, a6, level, (start + REF_STOP) / 2, REF_STOP)
    ring = {"f0": f0, "vtune": float(np.mean(vtune[t >= start])),
            "power": -vdd * float(np.mean(supply[t >= start])),
            "gain": (f["vin_low"] - f["vin_high"]) / (VIN_HIGH - VIN_LOW),
            "zero_ppm": (f["zero"] - f0) / f0 * 1e6, "late_ppm": (late - f0) / f0 * 1e6}
    # every device's one-sided slope, scaled by the A2 device's central
    # difference over its one-sided one
    ring["slopes"] = {}
    for k in MOS:
        one_sided = np.array([(f[f"{d.label}_up"] - f0) / DV for d in DEVICES[k]])
        central = (f[f"{k}_a2_up"] - f[f"{k}_a2_down"]) / (2 * DV)
        ring["slopes"][k] = one_sided * central / one_sided[2]
    ring["slope"] = {k: float(np.sign(np.mean(s)) * np.sqrt(np.mean(s ** 2))) for k, s in ring["slopes"].items()}
    ring["slope"]["rff"] = (f[f"{RFF_A.label}_up"] - f0) / DV
    ring["spread"] = {k: float(np.ptp(s) / abs(np.mean(s)) * 100) for k, s in ring["slopes"].items()}
    smallest = min(abs(f[f"{d.label}_up"] - f0) / f0 * 1e6 for k in MOS for d in DEVICES[k])
    if max(abs(ring["zero_ppm"]), abs(ring["late_ppm"])) > smallest / 10:
        raise spicerun.SimError(f"numerics: zero-volt run {ring['zero_ppm']:.3g} ppm, late window "
                                f"{ring['late_ppm']:.3g} ppm, against a smallest effect of {smallest:.3g} ppm")
    return ring


def spectra(cells, folder, vdd, temp, vtune):
    """The .noise spectra (power densities on one grid) and the ring current."""
    path = run_decks(folder, [("noise", noise_deck(cells, vdd, vtune), "z.txt")])["noise"]
    noise = {"current": float(np.loadtxt(path / "op.txt").reshape(-1)[1])}
    noise["f"], noise["vin"] = spectrum(path, "svin.txt")
    for kind in MOS:
        noise[f"vg_{kind}"] = spectrum(path, f"svg_{kind}_a2.txt")[1]
        noise[f"id_{kind}"] = spectrum(path, f"sid_{kind}_a2.txt")[1]
    noise["rff"] = spectrum(path, "svr_rff.txt")[1]

    # the rppd thermal noise must reach .noise: the tune network's noise at
    # VTUNE against 4kT Re(Z), at 1 MHz where its flicker has faded
    k = int(np.argmin(np.abs(np.log(noise["f"] / 1e6))))
    at_vtune = spectrum(path, "svin.txt", column=3)[1][k]
    noise["rppd_ratio"] = at_vtune / (4 * BOLTZMANN * (temp + 273.15) * np.loadtxt(path / "z.txt")[k, 1])
    if not 0.8 < noise["rppd_ratio"] < 1.25:
        raise spicerun.SimError(f"the tune network's noise at VTUNE is {noise['rppd_ratio']:.3g} of 4kT Re(Z): "
                                "the rppd thermal noise is missing from .noise")
    return noise


def budget(ring, noise):
    """One ring's S_f by part, the in-band SNR of both rings and the fit."""
    fn, slope, gain = noise["f"], ring["slope"], ring["gain"]

    # flicker, quasi-static: each of the 16 devices of a kind by its own
    # slope, the A2 device's spectrum for all; the tune network via K
    parts = {k: float(np.sum(ring["slopes"][k] ** 2))
             * np.clip(noise[f"vg_{k}"] - white_floor(fn, noise[f"vg_{k}"]), 0, None) for k in MOS}
    parts["rff"] = NODES * slope["rff"] ** 2 * noise["rff"]
    parts["tune"] = gain ** 2 * noise["vin"]

    # white, by the impulse sensitivity function (Hajimiri and Lee) with the
    # Gamma_rms of a ring of 16 switching nodes; eta 0.75 as Hajimiri,
    # Limotyrakis and Lee give for CMOS rings. Each node sees its PMOS on the
    # rising edge, its NMOS on the falling one and its latch on about half.
    gamma2 = 2 * math.pi ** 2 / (3 * ETA ** 2 * NODES ** 3)
    charge = noise["current"] / (NODES * ring["f0"])
    node = sum(white_floor(fn, noise[f"id_{k}"]) for k in MOS) / 2
    ring_white = NODES * gamma2 * node / (4 * math.pi ** 2 * charge ** 2)
    parts["white"] = np.full_like(fn, ring_white)
    total = sum(parts.values())

    low = 1 / RECORD
    signal = (gain * AMPLITUDE) ** 2 / 2
    band = 2 * integral(fn, total, low, BAND)
    shares = {k: 2 * integral(fn, np.clip(v, 1e-300, None), low, BAND) / band * 100 for k, v in parts.items()}
    out = {"total": total, "shares": shares, "snr": 10 * math.log10(signal / band),
           "snr_10hz": 10 * math.log10(signal / (2 * integral(fn, total, LOW_10HZ, BAND)))}

    # S_f = a / f + b for the model: b every white part, a the in-band rest
    b = (ring_white + gain ** 2 * white_floor(fn, noise["vin"])
         + NODES * slope["rff"] ** 2 * white_floor(fn, noise["rff"]))
    inband = (fn >= low) & (fn <= BAND)
    a = float(np.exp(np.mean(np.log(np.clip(total[inband] - b, 1e-300, None) * fn[inband]))))
    out.update(a=a, b=b, snr_fit=10 * math.log10(signal / (2 * (a * math.log(BAND / low) + b * (BAND - low)))),
               fom=10 * math.log10(2 * ring["f0"] ** 2 / b) - 10 * math.log10(ring["power"] / 1e-3))
    return out


def report(corner, ring, noise, result):
    fn = noise["f"]
    print(f"ring_noise at {corner['name']}: one main ring at code 1000 and VIN {VCM} V, VTUNE {ring['vtune']:.4f} V, "
          f"ring current {noise['current'] * 1e6:.3f} uA; each ring device by its own slope (rms printed), "
          "the A2 device's spectrum for its kind")
    print(f"f0_mhz = {ring['f0'] / 1e6:.4f}")
    print(f"p_vco_uw = {ring['power'] * 1e6:.3f}")
    print(f"kvco_mhz_per_v = {ring['gain'] / 1e6:.4f}")
    for kind in MOS + ("rff",):
        print(f"dfdv_{kind}_mhz_per_v = {ring['slope'][kind] / 1e6:.4f}")
    for kind in MOS:
        print(f"spread_{kind}_pct = {ring['spread'][kind]:.3f}")
    print(f"zero_volt_ppm = {ring['zero_ppm']:.4f}")
    print(f"late_window_ppm = {ring['late_ppm']:.4f}")
    for kind in MOS:
        print(f"svg_{kind}_1k_nv = {math.sqrt(at(fn, noise[f'vg_{kind}'], 1e3)) * 1e9:.2f}")
    print(f"svin_tune_1k_nv = {math.sqrt(at(fn, noise['vin'], 1e3)) * 1e9:.2f}")
    print(f"rppd_noise_ratio = {noise['rppd_ratio']:.4f}")
    print("estimates from .noise: quasi-static flicker, white part by Gamma_rms (Hajimiri and Lee); "
          "S_f of one main ring, single-sided, fitted as a / f + b")
    print(f"sf_1k_hz2 = {at(fn, result['total'], 1e3):.4g}")
    print(f"sf_10k_hz2 = {at(fn, result['total'], 1e4):.4g}")
    print(f"sf_a_hz2 = {result['a']:.5g}")
    print(f"sf_b_hz2 = {result['b']:.5g}")
    for kind, share in result["shares"].items():
        print(f"share_{kind}_pct = {share:.2f}")
    print(f"snr_pn_db = {result['snr']:.3f}")
    print(f"snr_pn_10hz_db = {result['snr_10hz']:.3f}")
    print(f"snr_pn_fit_db = {result['snr_fit']:.3f}")
    print(f"fom_db = {result['fom']:.3f}")

