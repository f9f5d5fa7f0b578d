#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
import trim  # noqa: E402

OFFSETS = (0.0, -0.025, 0.025, -0.050, 0.050, -0.075, 0.075, -0.100, 0.100, 0.0)


def inl(rings, code):
    """f_diff over the nine points, its INL (% of span), span, repeat (ppm)."""
    points = [(trim.VCM + d, trim.VCM) for d in OFFSETS]
    f = rings.run(code, "p", points)
    by = {}
    for d, fk in zip(OFFSETS[:-1], f[:-1]):
        by[round(d * 1000)] = fk
    v = np.array([-200, -150, -100, -50, 0, 50, 100, 150, 200])
    fd = np.array([by[-x // 2] - by[x // 2] if x else 0.0 for x in v])
    line = fd[0] + (fd[-1] - fd[0]) * (v - v[0]) / (v[-1] - v[0])
    span = fd[-1] - fd[0]
    return np.max(np.abs(fd - line)) / abs(span) * 100, span, abs(f[-1] - f[0]) / f[0] * 1e6, f[0]


def main():
    folder = Path(spicerun.env("SIGNOFF_DIR"))
    rings = trim.Rings(folder)
    f_ref, table, _, _ = trim.search(rings)
    code = trim.nominal(rings, f_ref, table)
    trim.SETTLE, trim.WINDOW = 0.3e-6, 0.8e-6
    value, span, repeat, f_vcm = inl(rings, code)
    print(f"inl_code = {code}")
    print(f"f_vcm_mhz = {f_vcm / 1e6:.4f}")
    print(f"span_mhz = {span / 1e6:.4f}")
    print(f"kvco_diff_mhz_per_v = {span / 0.4 / 1e6:.4f}")
    print(f"inl_pct = {value:.4f}")
    print(f"repeat_ppm = {repeat:.4f}")
    if spicerun.corner()["name"] == "ss_cold":
        # Second review, case 2: slow process, cold, with the 1.2 V rail at
        # its low end (1.08 V), where the NMOS switches are weakest. Same
        # code; the switches' gates and the trim levels sit at 1.08 V.
        low = trim.Rings(folder / "lowrail", vhi=1.08)
        value, span, _, _ = inl(low, code)
        print(f"inl_lowrail_pct = {value:.4f}")
        print(f"span_lowrail_mhz = {span / 1e6:.4f}")


if __name__ == "__main__":
    spicerun.main_guard(main)
