import math
import re

import numpy as np

HEADER = re.compile(r"# gonbeat fd fclk=(\S+) n=(\d+)")


class BitstreamError(ValueError):
    pass


def read_bitstream(path):
    """(fd, fclk) of an FD bitstream file: fd is an int array of shape (n, 4),
    FD0 FD1 FD2 FD3 a clock, and fclk the clock rate in Hz."""
    try:
        with open(path, "rb") as file:
            data = file.read()
    except OSError as err:
        raise BitstreamError(f"{path}: cannot read the bitstream: {err.strerror}") from None
    try:
        text = data.decode("ascii")
    except UnicodeDecodeError as err:
        line = data.count(b"\n", 0, err.start) + 1
        raise BitstreamError(f"{path}:{line}: not ASCII") from None

    lines = text.split("\n")
    if lines[-1] == "":
        lines.pop()
    if not lines:
        raise BitstreamError(f"{path}:1: empty file, expected '# gonbeat fd fclk=<Hz> n=<clocks>'")

    header = HEADER.fullmatch(lines[0])
    if not header:
        raise BitstreamError(f"{path}:1: bad header {lines[0][:60]!r}, expected '# gonbeat fd fclk=<Hz> n=<clocks>'")
    try:
        fclk = float(header.group(1))
    except ValueError:
        fclk = math.nan
    if not (math.isfinite(fclk) and fclk > 0):
        raise BitstreamError(f"{path}:1: bad clock rate fclk={header.group(1)}")
    count = int(header.group(2))
    if count < 1:
        raise BitstreamError(f"{path}:1: n={count}, the record needs at least one clock")

    body = lines[1:]
    for index, line in enumerate(body[:count]):
        if len(line) != 4:
            raise BitstreamError(f"{path}:{index + 2}: {line[:20]!r} is not four FD bits")
    if len(body) < count:
        raise BitstreamError(f"{path}:{len(body) + 2}: truncated, {len(body)} of n={count} clocks")
    if len(body) > count:
        raise BitstreamError(f"{path}:{count + 2}: {len(body) - count} lines past n={count} clocks")

    codes = np.frombuffer("".join(body).encode("ascii"), dtype=np.uint8).reshape(count, 4)
    bad = np.flatnonzero(((codes != ord("0")) & (codes != ord("1"))).any(axis=1))
    if bad.size:
        raise BitstreamError(f"{path}:{bad[0] + 2}: {body[bad[0]]!r} holds a character other than 0 and 1")
    return (codes - ord("0")).astype(np.int64), fclk


def read_fd(path):
    """FD bits of a bitstream file, an int array of shape (n, 4)."""
    return read_bitstream(path)[0]


def check_fd(fd):
    fd = np.asarray(fd)
    if fd.ndim != 2 or fd.shape[1] != 4 or fd.shape[0] < 1:
        raise ValueError(f"fd must have shape (n, 4) with n >= 1, not {fd.shape}")
    if not np.isin(fd, (0, 1)).all():
        raise ValueError("fd holds values other than 0 and 1")
    return fd.astype(np.int64)


def write_fd(path, fd, fclk):
    fd = check_fd(fd)
    fclk = float(fclk)
    if not (math.isfinite(fclk) and fclk > 0):
        raise ValueError(f"fclk must be a positive rate, not {fclk}")
    rows = np.empty((fd.shape[0], 5), dtype=np.uint8)
    rows[:, :4] = fd + ord("0")
    rows[:, 4] = ord("\n")
    with open(path, "wb") as file:
        file.write(f"# gonbeat fd fclk={fclk:.12g} n={fd.shape[0]}\n".encode("ascii"))
        file.write(rows.tobytes())


def d_from_fd(fd):
    """Converter output a clock, (FD2 + FD3) - (FD0 + FD1): it rises with
    VINP - VINN."""
    fd = check_fd(fd)
    return (fd[:, 2] + fd[:, 3]) - (fd[:, 0] + fd[:, 1])
