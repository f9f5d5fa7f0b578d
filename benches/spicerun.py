import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARENTS = {"vco": "analog/vco.sp", "fdc": "analog/fdc.sp", "gonbeat_core": "analog/gonbeat_core.sp"}
ERRORS = re.compile(r"^(error|.*fatal|.*timestep too small|.*singular matrix|.*aborted)", re.I | re.M)
# an operating point that gmin stepping carried past a singular first iterate
RECOVERED = re.compile(r"^Warning: singular matrix:[^\n]*\n\s*\nNote: Starting dynamic gmin stepping\n"
                       r"Note: Dynamic gmin stepping completed$", re.M)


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


def deck(title, body, parents=(), header=None, netlist=None):
    """Title, the corner header, the leaf cells, the parent blocks and the body."""
    header = header or env("SIGNOFF_HEADER")
    netlist = netlist or env("SIGNOFF_NETLIST")
    text = [title, f".include {header}", f".include {netlist}"]
    text += [f".include {ROOT / PARENTS[p]}" for p in parents]
    return "\n".join(text) + "\n" + body.replace("$ROOT", str(ROOT)) + "\n.end\n"


def start(folder, name, text):
    """Write NAME.sp in its own folder and start ngspice on it (one thread)."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)
    log = open(folder / f"{name}.log", "w")
    return folder, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)


def finish(folder, process, name, outputs=()):
    """Wait for a run; raise SimError on an error exit, an ngspice error or a missing output."""
    code = process.wait()
    log = (Path(folder) / f"{name}.log").read_text(errors="replace")
    found = ERRORS.search(RECOVERED.sub("", log))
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
