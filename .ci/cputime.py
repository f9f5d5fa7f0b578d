#!/usr/bin/env python3
import os
import re
import signal
import sys
import time
from collections import defaultdict
from pathlib import Path

PERIOD = 5.0
TICK = os.sysconf("SC_CLK_TCK")
# build/signoff/CONFIG/spec/BENCH/CORNER[_sample_N]/...; signoff plants each
# fault in a copy of the project under /var/tmp
WHERE = re.compile(r"/signoff/(?P<config>[\w-]+)/(?:(?P<fault>faults)/(?P<name>[\w.-]+)|spec/(?P<bench>\w+)/(?P<corner>[a-z]+_?[a-z]*?)(?:_sample_\d+)?)(?:/|$)")

seen = {}
stopping = False


def sample():
    now = time.time()
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
            if not stat.split(" (", 1)[1].startswith("ngspice)"):
                continue
            cwd = os.readlink(entry / "cwd")
        except (OSError, IndexError):
            continue
        fields = stat.rsplit(") ", 1)[1].split()
        cpu = (int(fields[11]) + int(fields[12])) / TICK
        pid = int(entry.name)
        first = seen.get(pid, (cwd, cpu, now, now))[2]
        seen[pid] = (cwd, cpu, first, now)


def report(out):
    cpu, runs = defaultdict(float), defaultdict(int)
    calibration = []
    for cwd, seconds, first, last in seen.values():
        found = WHERE.search(cwd)
        if not found:
            key = ("other", "-", "-")
        elif cwd.startswith("/var/tmp/signoff-"):
            key = (found["config"], "planted fault: " + (found["bench"] or found["name"]), found["corner"] or "-")
        else:
            key = (found["config"], found["bench"] or "fault " + found["name"], found["corner"] or "-")
        cpu[key] += seconds
        runs[key] += 1
        if found and found["corner"] and cwd.endswith("/spec/converter/" + found["corner"] + "/cal"):
            calibration.append((found["corner"], seconds, last - first))
    lines = ["| configuration | bench | corner | ngspice runs | CPU minutes |", "|---|---|---|---|---|"]
    for key in sorted(cpu):
        lines.append(f"| {key[0]} | {key[1]} | {key[2]} | {runs[key]} | {cpu[key] / 60:.1f} |")
    lines.append(f"| all | | | {sum(runs.values())} | {sum(cpu.values()) / 60:.1f} |")
    lines += ["", "| calibration deck | CPU minutes | wall minutes |", "|---|---|---|"]
    lines += [f"| {corner} | {seconds / 60:.1f} | {wall / 60:.1f} |" for corner, seconds, wall in sorted(calibration)]
    Path(out).write_text("\n".join(lines) + "\n")


def stop(*_):
    global stopping
    stopping = True


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: cputime.py OUT.md  (samples every ngspice run's CPU time until SIGTERM)")
    signal.signal(signal.SIGTERM, stop)
    signal.signal(signal.SIGINT, stop)
    while not stopping:
        sample()
        time.sleep(PERIOD)
    sample()
    report(sys.argv[1])


if __name__ == "__main__":
    main()
