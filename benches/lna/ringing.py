#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

# OpenBLAS spreads the fit over every core by default, which on a loaded machine made it ten times
# slower than one thread.
os.environ["OPENBLAS_NUM_THREADS"] = "1"

import numpy as np  # noqa: E402

# KICK
# A 1.5 fC kick lifts the follower's base by about 9 mV, so the response stays small-signal.
KICK_AMPLITUDE = 100e-6  # A
KICK_DELAY = 0.1e-9  # s
KICK_EDGE = 5e-12
KICK_WIDTH = 10e-12
KICK_END = KICK_DELAY + 2 * KICK_EDGE + KICK_WIDTH
STEP = 1e-12  # s, 40 points a period at 24 GHz

# WINDOWS
# Both windows are WINDOW periods of the ringing long, and the late one starts PERIODS periods after
# the early one, which starts at the end of the kick. The record is long enough for the slowest
# ringing looked for.
PERIODS = 10
WINDOW = 4
FLOOR_HZ = 0.3e9
CEILING_HZ = 50e9  # the top of the mu sweep
STOP = KICK_END + (PERIODS + WINDOW) / FLOOR_HZ
FLOOR = 1e-7  # V rms; an early response under it means the kick did not land

# MODES
PENCIL_STEP = 5e-12  # s
PENCIL_LAGS = 300
RANK_TOLERANCE = 1e-5  # of the largest singular value
SIGNIFICANT = 1e-3  # of the response's largest swing, over the record

# kick name, kicked net
KICKS = (("b3", "x1.xbuf.b3"), ("c1", "x1.c1"))


class RingingError(RuntimeError):
    pass


def data_file(kick):
    return f"ringing_{kick}.txt"


def columns(node):
    return ("time", "v(out)", f"v({node})")


def read_table(path, names):
    """The columns of a wrdata file whose header is NAMES; a missing, garbled or short file fails."""
    path = Path(path)
    if not path.is_file():
        raise RingingError(f"{path} is missing")
    lines = path.read_text().splitlines()
    header = lines[0].split() if lines else []
    if header != list(names):
        raise RingingError(f"{path}: header {header}, expected {list(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise RingingError(f"{path}:{number}: not a row of numbers: {line!r}") from None
        if len(row) != len(names) or not all(math.isfinite(value) for value in row):
            raise RingingError(f"{path}:{number}: expected {len(names)} finite numbers: {line!r}")
        rows.append(row)
    table = np.array(rows).reshape(-1, len(names))
    time = table[:, 0]
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise RingingError(f"{path}: time does not rise through {time.size} rows")
    if time[0] > KICK_DELAY:
        raise RingingError(f"{path}: starts at {time[0]:g} s, after the kick at {KICK_DELAY:g} s")
    if time[-1] < STOP * (1 - 1e-9):
        raise RingingError(f"{path}: ends at {time[-1]:g} s, too short for {PERIODS} and {WINDOW} periods at "
                           f"{FLOOR_HZ / 1e9:g} GHz after the kick, which end at {STOP:g} s")
    return table


# RINGING FREQUENCY

def averaged(time, values, grid, step):
    """VALUES, joined by straight lines, averaged over STEP about each point of GRID.

    Sampling the lines at GRID leaves beats with the record's own steps, which the pencil took for
    modes at 2e-3 of the swing of a 52 GHz ringing; the mean over each step leaves 3e-5."""
    slopes = np.diff(values) / np.diff(time)
    area = np.concatenate([[0.0], np.cumsum((values[:-1] + values[1:]) / 2 * np.diff(time))])

    def integral(at):
        k = np.clip(np.searchsorted(time, at, side="right") - 1, 0, time.size - 2)
        offset = at - time[k]
        return area[k] + values[k] * offset + slopes[k] * offset ** 2 / 2

    return (integral(grid + step / 2) - integral(grid - step / 2)) / step


def modes(time, values):
    """Damped complex exponentials fitted to the response after the kick by the matrix pencil:
    frequency in Hz, the share of its amplitude that a mode keeps each period, and its largest
    amplitude over the record."""
    grid = np.arange(KICK_END + PENCIL_STEP / 2, time[-1] - PENCIL_STEP / 2, PENCIL_STEP)
    if grid.size < 3 * PENCIL_LAGS:
        raise RingingError(f"{grid.size} points after the kick, too few for {PENCIL_LAGS} lags")
    response = averaged(time, values, grid, PENCIL_STEP)
    response = response - response.mean()

    lagged = np.lib.stride_tricks.sliding_window_view(response, PENCIL_LAGS + 1)
    singular, space = np.linalg.svd(lagged, full_matrices=False)[1:]
    if not singular[0] > 0:
        raise RingingError("the response after the kick is flat")
    rank = int(np.sum(singular > RANK_TOLERANCE * singular[0]))
    space = space[:rank].T
    poles = np.linalg.eigvals(np.linalg.pinv(space[:-1]) @ space[1:]).astype(complex)
    poles = poles[np.abs(poles) > 0]

    steps = np.arange(grid.size)
    with np.errstate(over="ignore", invalid="ignore"):
        basis = np.exp(np.outer(steps, np.log(poles)))
    if not np.all(np.isfinite(basis)):
        raise RingingError("a fitted mode grows past the range of a float")
    amplitudes = np.linalg.lstsq(basis, response, rcond=None)[0]

    rates = np.log(poles) / PENCIL_STEP
    frequency = rates.imag / (2 * math.pi)
    # a real ringing is a pair of conjugate modes, each with half its amplitude
    largest = 2 * np.abs(amplitudes) * np.maximum(1.0, np.abs(poles) ** (grid.size - 1))
    keep = frequency > 0
    with np.errstate(divide="ignore"):
        kept = np.exp(rates.real[keep] / frequency[keep])
    return frequency[keep], kept, largest[keep], float(np.max(np.abs(response)))


def ringing_frequency(time, values, label):
    """The mode with the most amplitude left after PERIODS of its periods, among those between the
    floor and the ceiling that reach SIGNIFICANT of the response's swing."""
    frequency, kept, largest, swing = modes(time, values)
    candidates = (frequency >= FLOOR_HZ) & (frequency <= CEILING_HZ) & (largest >= SIGNIFICANT * swing)
    if not np.any(candidates):
        raise RingingError(f"{label}: no ringing between {FLOOR_HZ / 1e9:g} and {CEILING_HZ / 1e9:g} GHz "
                           f"reaches {SIGNIFICANT:g} of the response")
    left = largest[candidates] * np.minimum(kept[candidates], 1.0) ** PERIODS
    return float(frequency[candidates][np.argmax(left)])


# DECAY

def ringing(time, values, start, frequency):
    """RMS of the part of VALUES at FREQUENCY over WINDOW periods from START, by a Hann-weighted
    projection after a quadratic fit is taken off, which removes the slow bias tail."""
    length = WINDOW / frequency
    grid = np.arange(start, start + length, STEP)
    sampled = np.interp(grid, time, values)
    centred = (grid - grid.mean()) / length
    rest = sampled - np.polyval(np.polyfit(centred, sampled, 2), centred)
    weight = np.hanning(grid.size)
    projection = np.sum(weight * rest * np.exp(-2j * math.pi * frequency * grid)) / np.sum(weight)
    return float(2 * abs(projection) / math.sqrt(2))


def decay(time, values, label):
    """Ringing left in the late window against the early one, the early RMS and the ringing frequency."""
    frequency = ringing_frequency(time, values, label)
    early = ringing(time, values, KICK_END, frequency)
    if early < FLOOR:
        raise RingingError(f"{label}: early ringing {early:.3g} V rms is under {FLOOR:g} V; the kick did not land")
    late = ringing(time, values, KICK_END + PERIODS / frequency, frequency)
    return late / early, early, frequency


def measure(folder):
    figures = {}
    for kick, node in KICKS:
        table = read_table(Path(folder) / data_file(kick), columns(node))
        for place, column in (("out", 1), ("node", 2)):
            ratio, early, frequency = decay(table[:, 0], table[:, column], f"{kick} at {place}")
            figures[f"ringing_{kick}_{place}"] = ratio
            figures[f"early_{kick}_{place}_uv"] = early * 1e6
            figures[f"freq_{kick}_{place}_ghz"] = frequency / 1e9
    return figures


def main(argv):
    if len(argv) > 2:
        print("usage: ringing.py [FOLDER]; without FOLDER, $SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ringing: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = measure(folder)
    except RingingError as err:
        print(f"ringing: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
