import argparse
import io
import re
import sys
from pathlib import Path

import matplotlib
from PIL import Image

matplotlib.use("Agg")

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT)]

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
SIZE, DPI = (8, 5), 100


class PlotError(RuntimeError):
    pass


def arguments(name, description):
    parser = argparse.ArgumentParser(prog=name, description=description)
    parser.add_argument("runs", nargs="*", type=Path, default=[ROOT / "build/signoff/gonbeat"],
                        help="run folders, each holding spec/<bench>/<corner>/ (default build/signoff/gonbeat)")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent / f"{name}.png")
    return parser.parse_args()


def corners(name, runs, bench, needs):
    """{corner: its folder} for each corner whose spec/<bench>/<corner>/<needs>
    is in one of the runs; the first run given wins where several hold one."""
    for run in runs:
        if not run.is_dir():
            raise PlotError(f"{run} is not a folder")
    found = {}
    for corner in CORNERS:
        held = [run / "spec" / bench / corner for run in runs if (run / "spec" / bench / corner / needs).exists()]
        if not held:
            note(name, f"no {bench} run at {corner} ({bench}/{corner}/{needs}) in {', '.join(map(str, runs))}: not plotted")
            continue
        if len(held) > 1:
            note(name, f"{bench} at {corner} is in {len(held)} runs: plotting {held[0]}")
        found[corner] = held[0]
    if not found:
        raise PlotError(f"none of {', '.join(map(str, runs))} holds a {bench} run with {needs}")
    return found


def header(path):
    """Supply, 1.2 V rail and temperature of a corner header."""
    text = Path(path).read_text()
    values = {}
    for key, pattern in (("vdd", r"^\.param vdd=(\S+)"), ("vddd", r"^\.param vddd=(\S+)"), ("temp", r"^\.temp (\S+)")):
        found = re.search(pattern, text, re.M)
        if not found:
            raise PlotError(f"{path} has no {key} line")
        values[key] = float(found.group(1))
    return values


def label(corner, values):
    return f"{corner} ({values['vdd']:.2f} V, {values['temp']:.0f} C)"


def note(name, text):
    print(f"{name}: {text}", file=sys.stderr)


def save(figure, path):
    """The figure as a PNG of 256 colours, a third of its full-colour size."""
    path.parent.mkdir(parents=True, exist_ok=True)
    image = io.BytesIO()
    figure.savefig(image, dpi=DPI)
    Image.open(image).convert("RGB").quantize(256).save(path, optimize=True)
    print(f"wrote {path} ({path.stat().st_size / 1024:.0f} kB)")


def main_guard(name, main):
    try:
        main()
    except (RuntimeError, OSError, ValueError) as error:
        sys.exit(f"{name}: {error}")
