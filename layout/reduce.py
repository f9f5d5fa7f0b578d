#!/usr/bin/env python3
import re
import sys
from collections import OrderedDict
from pathlib import Path

AREAS = ("as", "ad", "ps", "pd")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+0-9.eE]+)([fpnum]?)$")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}


def value(text):
    found = NUMBER.match(text)
    if not found:
        raise ValueError(f"can't read the value {text!r}")
    return float(found.group(1)) * UNITS[found.group(2)]


def reduce(text):
    """Magic's netlist with each transistor's fingers as one device of m
    fingers and the dummies with every terminal on one net left out."""
    out, merged, dropped, transistors = [], OrderedDict(), 0, 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            raise ValueError(f"line {number}: a continuation line, which Magic does not write")
        words = line.split()
        if not words or words[0][0] not in "Xx":
            out.append(line)
            continue
        plain = [w for w in words if "=" not in w]
        nets, model = plain[1:-1], plain[-1]
        if len(set(nets)) == 1:
            dropped += 1
            continue
        if not model.startswith("sg13_"):
            out.append(line)
            continue

        # fingers in parallel: one gate, one bulk, one size, one pair of ends
        transistors += 1
        params = OrderedDict(w.split("=", 1) for w in words if "=" in w)
        if "m" in params or "ng" in params:
            raise ValueError(f"line {number}: {words[0]} already has m or ng")
        d, g, s, b = nets
        key = (model, g, b, params.get("w"), params.get("l"), tuple(sorted((d, s))))
        if key not in merged:
            merged[key] = {"name": words[0], "nets": nets, "params": params, "m": 0,
                           "sums": dict.fromkeys(AREAS, 0.0)}
            out.append(key)
        entry = merged[key]
        entry["m"] += 1
        swap = SWAPPED if d != entry["nets"][0] else {}
        for k in AREAS:
            if k not in params:
                raise ValueError(f"line {number}: {words[0]} has no {k}=")
            entry["sums"][swap.get(k, k)] += value(params[k])

    # m copies of the mean finger: junction charge and current are linear in
    # area and perimeter, and the kit scales each copy's mismatch by 1/sqrt(m)
    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        entry = merged[item]
        params = OrderedDict(entry["params"])
        for k in AREAS:
            params[k] = f"{entry['sums'][k] / entry['m']:.6g}"
        params["m"] = str(entry["m"])
        lines.append(" ".join([entry["name"]] + entry["nets"] + [item[0]]
                              + [f"{k}={v}" for k, v in params.items()]))
    note = (f"* written by layout/reduce.py from Magic's extraction: {transistors} transistor fingers as "
            f"{len(merged)} devices, {dropped} dummies with every terminal on one net left out, "
            f"capacitors and other resistors as extracted")
    return "\n".join(lines[:1] + [note] + lines[1:]) + "\n", note


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: reduce.py MAGIC.spice OUT.spice")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        sys.exit(f"reduce.py: {source} does not exist (signoff extract writes it)")
    try:
        text, note = reduce(source.read_text())
    except ValueError as error:
        sys.exit(f"reduce.py: {source}: {error}")
    if ".subckt" not in text or ".ends" not in text:
        sys.exit(f"reduce.py: {source} holds no whole subcircuit")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(note[2:])


if __name__ == "__main__":
    main()
