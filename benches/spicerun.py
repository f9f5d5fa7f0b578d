import functools
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARENTS = {"fdc": "analog/fdc.sp", "gonbeat_core": "analog/gonbeat_core.sp"}
# a net of the ring or tune network inside a vco, as the schematic names it
VCO_NET = re.compile(r"\.x([rt])\.(\w+)")
ERRORS = re.compile(r"^(error|.*fatal|.*timestep too small|.*singular matrix|.*aborted|.*stepping failed)",
                    re.I | re.M)
SINGULAR = re.compile(r"Warning: singular matrix:[^\n]*")
# ngspice's operating point falls back from dynamic gmin stepping to true
# gmin stepping and then to source stepping; each solve that started
# stepping must end with one of them completed
STEPPING_START = "Note: Starting dynamic gmin stepping"
STEPPING_DONE = re.compile(r"Note: (?:Dynamic gmin|True gmin|Source) stepping completed")
STEPPING_PASSED = re.compile(r"Warning: (?:Dynamic gmin|True gmin) stepping failed")


class SimError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SimError(f"{name} is not set: run this bench through signoff (signoff sim signoff/gonbeat.toml BENCH)")
    return value


def corner():
    """The corner's supply, logic rail, temperature and name, from signoff's environment."""
    return {"name": env("SIGNOFF_CORNER"), "vdd": float(env("SIGNOFF_VDD")),
            "vddd": float(env("SIGNOFF_VDDD")), "temp": float(env("SIGNOFF_TEMP"))}


def header(folder, **params):
    """A copy of signoff's header with some .param values replaced."""
    text = Path(env("SIGNOFF_HEADER")).read_text()
    for key, value in params.items():
        text, n = re.subn(rf"^\.param {key}=.*$", f".param {key}={value}", text, flags=re.M)
        if n != 1:
            raise SimError(f"the header has no single .param {key} line")
    path = Path(folder) / "header_bench.spice"
    path.write_text(text)
    return str(path)


def replace_options(text, options):
    """The deck with its one .options line replaced."""
    text, n = re.subn(r"^\.options .*$", f".options {options}", text, flags=re.M)
    if n != 1:
        raise SimError("the deck has no single .options line to replace")
    return text


def spiceinit(folder):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {pdk}/osdi/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    lines += [f"setcs sourcepath = ( $sourcepath '{ROOT}' '{pdk}/models' )"]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


@functools.lru_cache(maxsize=None)
def flat_vco(netlist):
    """True where the vco comes extracted, one flat cell whose inner nets
    are named x1_n for the schematic's x1.n. Read once a run: every deck of
    a bench includes the same netlist."""
    text = Path(netlist).read_text()
    start = re.search(r"^\.subckt vco\b", text, flags=re.M | re.I)
    end = start and re.search(r"^\.ends", text[start.end():], flags=re.M | re.I)
    if not end:
        raise SimError(f"{netlist} holds no whole vco subcircuit")
    return re.search(r"\sxr_a0\s", text[start.end():start.end() + end.start()]) is not None


def deck(title, body, parents=(), header=None, netlist=None):
    """Title, the corner header, the leaf cells, the parent blocks and the
    body, its probes into a vco renamed where the vco is flat."""
    header = header or env("SIGNOFF_HEADER")
    netlist = netlist or env("SIGNOFF_NETLIST")
    text = [title, f".include {header}", f".include {netlist}"]
    text += [f".include {ROOT / PARENTS[p]}" for p in parents]
    body = body.replace("$ROOT", str(ROOT))
    if flat_vco(netlist):
        body = VCO_NET.sub(r".x\1_\2", body)
    return "\n".join(text) + "\n" + body + "\n.end\n"


def start(folder, name, text, nice=19):
    """Write NAME.sp in its own folder and start ngspice on it (one thread).
    Runs yield to the converter's calibration decks, CI's critical path,
    unless given a lower niceness."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)
    log = open(folder / f"{name}.log", "w")
    return folder, subprocess.Popen(["nice", "-n", str(nice), "ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)


def finish(folder, process, name, outputs=()):
    """Wait for a run; raise SimError on an error exit, an ngspice error or a missing output."""
    code = process.wait()
    log = (Path(folder) / f"{name}.log").read_text(errors="replace")
    # operating points that stepping carried past singular iterates or a
    # failed first stepping, every solve completed; stderr and stdout
    # interleave, so the notes are counted rather than read in order
    recovered = log.count(STEPPING_START) == len(STEPPING_DONE.findall(log)) > 0
    judged = STEPPING_PASSED.sub("", SINGULAR.sub("", log)) if recovered else log
    found = ERRORS.search(judged)
    if code != 0 or found:
        raise SimError(f"{name}: ngspice exit {code}: {found.group(0) if found else log[-400:]}")
    for out in outputs:
        if not (Path(folder) / out).exists():
            raise SimError(f"{name}: {out} was not written")
    return log


def run(folder, name, text, outputs=()):
    path, process = start(folder, name, text)
    return path, finish(path, process, name, outputs)


def main_guard(main):
    """Run main(); a SimError ends the bench with exit 1 and its message."""
    try:
        main()
    except SimError as error:
        print(f"bench error: {error}", file=sys.stderr)
        sys.exit(1)
