#!/usr/bin/env python3
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
import trim  # noqa: E402

F_CLK = 10e6


def main():
    rings = trim.Rings(Path(spicerun.env("SIGNOFF_DIR")))
    f_ref, table, finals, offset = trim.search(rings)
    code = trim.nominal(rings, f_ref, table)
    # Each half's beat falls with its own single-ended input and rises with
    # the code (each trim bit shorts a segment: monotonic), so the lowest beat
    # of any reachable code and either extreme is at the lowest code with
    # both inputs at VCM + 100 mV (P at +200 mV, N at -200 mV differential;
    # the two rings are independent here), the highest at the highest code
    # with both at VCM - 100 mV.
    half = 0.1
    lo = rings.pair(finals[0], [(trim.VCM + half, trim.VCM + half)])
    hi = rings.pair(finals[-1], [(trim.VCM - half, trim.VCM - half)])
    low = (min(lo["p"][0], lo["n"][0]) - f_ref) / 1e6
    high = (max(hi["p"][0], hi["n"][0]) - f_ref) / 1e6
    margin = math.floor(f_ref / (2 * high * 1e6)) / f_ref - 1.1 / F_CLK if high > 0 else -1e-6
    b0 = ((table[code][0] - f_ref) + (table[code][1] - f_ref)) / 2e6
    print(f"f_ref_mhz = {f_ref / 1e6:.4f}")
    print(f"codes_reachable = {len(finals)}")
    print(f"code_nominal = {code}")
    print(f"beat0_mhz = {b0:.4f}")
    print(f"pair_offset_mhz = {offset / 1e6:.4f}")
    print(f"beat_low_mhz = {low:.4f}")
    print(f"beat_high_mhz = {high:.4f}")
    print(f"fdc_margin_ns = {margin * 1e9:.2f}")
    if spicerun.corner()["name"] == "ff_hot":
        # Second review, case 1: a fast die calibrates at 0.70 V and 0 C,
        # then the rail charges to 0.80 V and the die warms to 70 C with the
        # code held. The same seeds give the same rings (the same die).
        cold = trim.Rings(rings.folder / "cold", vdd=0.70, temp=0)
        _, _, held, _ = trim.search(cold)
        lo = rings.pair(held[0], [(trim.VCM + half, trim.VCM + half)])
        hi = rings.pair(held[-1], [(trim.VCM - half, trim.VCM - half)])
        print(f"drift_beat_low_mhz = {(min(lo['p'][0], lo['n'][0]) - f_ref) / 1e6:.4f}")
        print(f"drift_beat_high_mhz = {(max(hi['p'][0], hi['n'][0]) - f_ref) / 1e6:.4f}")


if __name__ == "__main__":
    spicerun.main_guard(main)
