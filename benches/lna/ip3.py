#!/usr/bin/env python3
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SOURCE_OHM = 50.0
LOAD_OHM = 50.0
AC_FILE = "ip3_ac.txt"
WAVE_COLUMNS = ("time", "v(s)", "v(out)")
AC_COLUMNS = ("frequency", "v(out)", "v(out)")

# LIMITS
# With the HBTs' self-heating on, the transient's gain reads 0.00055 to 0.00064 dB over ac at the three
# corners, and within 0.00003 dB of it with selft=0. No step, reltol, settling or nodeset removes that,
# so this bound has about 0.0001 dB of room at fast_cold.
GAIN_TOLERANCE_DB = 0.001  # small-signal gain of the transient against ac, which is S21 / 2
SLOPE_TOLERANCE = 0.2  # IM3 slope against 3 dB/dB
FUNDAMENTAL_SLOPE_TOLERANCE = 0.1  # fundamental slope against 1 dB/dB
FLOOR_MARGIN_DB = 20.0  # each line over the highest empty bin near it
FLOOR_SPAN_BINS = 16  # empty bins searched on each side of the IM3 lines
LEAKAGE_LIMIT_DB = -80.0  # source power off the tone bins, against one tone
SOURCE_TOLERANCE_DB = 0.001  # source tone against the planned power
BIN_TOLERANCE = 1e-6  # of a bin, for a line or a step count to be whole


class Ip3Error(RuntimeError):
    pass


# PLAN

@dataclass(frozen=True)
class Plan:
    centre_hz: float = 6e9
    spacings_hz: tuple = (10e6, 100e6)
    windows_s: tuple = (200e-9, 20e-9)  # the shortest window holding whole periods of every line
    powers_dbm: tuple = (-40.0, -34.0)  # per tone, available from the source
    settle_s: float = 20e-9  # at fast_cold, 20 and 200 ns gave the 100 MHz IIP3 within 0.001 dB
    # The trapezoidal rule runs a tone at f as the circuit at f (1 + (pi f h)^2 / 3), 2.8 MHz high at
    # 6 GHz for a 2 ps step. Going to 1 ps took 0.0003 dB off the gain check at fast_cold.
    step_s: float = 1e-12
    ac_points: int = 61
    ac_span_hz: float = 300e6  # 5 MHz apart, so every line of both spacings is a point

    def tones(self, spacing):
        return self.centre_hz - spacing / 2, self.centre_hz + spacing / 2

    def lines(self, spacing):
        """Lower tone, upper tone, lower IM3 (2 f1 - f2) and upper IM3 (2 f2 - f1)."""
        f1, f2 = self.tones(spacing)
        return f1, f2, 2 * f1 - f2, 2 * f2 - f1

    def window(self, spacing):
        return self.windows_s[self.spacings_hz.index(spacing)]

    def ac_sweep(self):
        return self.ac_points, self.centre_hz - self.ac_span_hz / 2, self.centre_hz + self.ac_span_hz / 2


PLAN = Plan()


def spacing_label(spacing):
    return f"{spacing / 1e6:g}mhz"


def power_label(power):
    return f"{'m' if power < 0 else 'p'}{abs(power):g}dbm"


def wave_file(spacing, power):
    return f"ip3_{spacing_label(spacing)}_{power_label(power)}.txt"


def source_amplitude(power_dbm):
    """EMF amplitude of one tone whose available power from SOURCE_OHM is POWER_DBM."""
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (power_dbm / 10))


def load_dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * LOAD_OHM) / 1e-3)


def whole(value, what):
    if abs(value - round(value)) > BIN_TOLERANCE:
        raise Ip3Error(f"{what} is {value:.6f}, not a whole number")
    return int(round(value))


def check_plan(plan):
    """Bins of every line, by spacing; a line off its bin or a window off the step grid fails."""
    if len(plan.powers_dbm) != 2 or plan.powers_dbm[0] >= plan.powers_dbm[1]:
        raise Ip3Error(f"two powers, low then high, are needed; the plan has {plan.powers_dbm}")
    if len(plan.windows_s) != len(plan.spacings_hz):
        raise Ip3Error("the plan needs one window for each spacing")
    bins = {}
    for spacing in plan.spacings_hz:
        window = plan.window(spacing)
        whole(window / plan.step_s, f"the {spacing_label(spacing)} window in steps")
        found = tuple(whole(line * window, f"the {line / 1e9:.6f} GHz line of the {spacing_label(spacing)} "
                            f"window in bins") for line in plan.lines(spacing))
        if found[1] - found[0] < 2:
            raise Ip3Error(f"the {spacing_label(spacing)} tones are {found[1] - found[0]} bin apart, and at "
                           f"least 2 are needed to leave empty bins between the lines")
        bins[spacing] = found
    return bins


# FILES

def read_table(path, names):
    """The rows of a wrdata file whose header is NAMES; a missing, garbled or empty file fails."""
    path = Path(path)
    if not path.is_file():
        raise Ip3Error(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != names:
        raise Ip3Error(f"{path}: header {lines[0].split() if lines else []}, expected {list(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise Ip3Error(f"{path}:{number}: cannot read {line.strip()!r} as {len(names)} numbers")
        rows.append(values)
    if len(rows) < 4:
        raise Ip3Error(f"{path}: {len(rows)} rows of data")
    return np.array(rows)


def resample(time, value, grid):
    """VALUE at GRID by the cubic through the four nearest points, two on each side."""
    start = np.clip(np.searchsorted(time, grid) - 2, 0, len(time) - 4)
    result = np.zeros_like(grid)
    for j in range(4):
        weight = np.ones_like(grid)
        for m in range(4):
            if m != j:
                weight *= (grid - time[start + m]) / (time[start + j] - time[start + m])
        result += weight * value[start + j]
    return result


def spectra(path, plan, spacing):
    """One-sided amplitude spectra of the source and the output over the window."""
    table = read_table(path, WAVE_COLUMNS)
    time = table[:, 0]
    window = plan.window(spacing)
    count = whole(window / plan.step_s, "the window in steps")
    grid = plan.settle_s + np.arange(count) * plan.step_s
    slack = plan.step_s * 1e-3
    if np.any(np.diff(time) <= 0):
        raise Ip3Error(f"{path}: time does not rise")
    if time[0] > grid[0] + slack or time[-1] < plan.settle_s + window - slack:
        raise Ip3Error(f"{path}: covers {time[0]:.6e} to {time[-1]:.6e} s, and the window is "
                       f"{plan.settle_s:.6e} to {plan.settle_s + window:.6e} s")
    inside = (time >= plan.settle_s - plan.step_s) & (time <= plan.settle_s + window + plan.step_s)
    widest = np.diff(time[inside]).max()
    if widest > plan.step_s + slack:
        raise Ip3Error(f"{path}: a step of {widest:.4e} s in the window, more than {plan.step_s:.4e} s")
    return [np.abs(np.fft.rfft(resample(time, table[:, column], grid))) * 2 / count for column in (1, 2)]


def ac_gains(path, frequencies):
    table = read_table(path, AC_COLUMNS)
    gains = {}
    for frequency in frequencies:
        index = np.flatnonzero(np.abs(table[:, 0] - frequency) <= 1.0)
        if index.size != 1:
            raise Ip3Error(f"{path}: {frequency / 1e9:.6f} GHz is not a single point of the sweep")
        gains[frequency] = abs(complex(table[index[0], 1], table[index[0], 2]))
    return gains


# ONE RUN

def lines_of_run(path, plan, spacing, power, bins):
    """Output amplitudes of the tones and IM3 lines of one run, after the source and floor checks."""
    source, output = spectra(path, plan, spacing)
    k1, k2, k_lower, k_upper = bins
    amplitude = source_amplitude(power)

    for k in (k1, k2):
        error_db = 20 * math.log10(source[k] / amplitude)
        if abs(error_db) > SOURCE_TOLERANCE_DB:
            raise Ip3Error(f"{path}: the source tone at bin {k} is {error_db:+.4f} dB off {power:g} dBm, "
                           f"beyond {SOURCE_TOLERANCE_DB} dB, so the tones are not on the bins")
    off = np.ones(source.size, dtype=bool)
    off[[k1, k2]] = False
    leakage_db = 10 * math.log10(max(np.sum(source[off] ** 2), 1e-300) / amplitude ** 2)
    if leakage_db > LEAKAGE_LIMIT_DB:
        raise Ip3Error(f"{path}: the source has {leakage_db:.1f} dB of one tone off the tone bins, above "
                       f"{LEAKAGE_LIMIT_DB:g} dB, so the tones are not on the bins")

    # every odd-order product of the two tones falls on k1 plus a multiple of their distance
    span = range(k_lower - FLOOR_SPAN_BINS, k_upper + FLOOR_SPAN_BINS + 1)
    empty = [k for k in span if (k - k1) % (k2 - k1) != 0]
    floor = output[empty].max()
    found = {"f1": output[k1], "f2": output[k2], "lower": output[k_lower], "upper": output[k_upper]}
    for name, value in found.items():
        margin_db = 20 * math.log10(max(value, 1e-300) / max(floor, 1e-300))
        if margin_db < FLOOR_MARGIN_DB:
            raise Ip3Error(f"{path}: the {name} line is {margin_db:.1f} dB above the noise floor "
                           f"({20 * math.log10(max(floor, 1e-300)):.1f} dBV), under {FLOOR_MARGIN_DB:g} dB")
    return found


# FIGURES

def measure(folder, plan=PLAN):
    """Figures by name, and notes on the gain check; any failed check raises Ip3Error."""
    folder = Path(folder)
    bins = check_plan(plan)
    low, high = plan.powers_dbm
    rise = high - low
    frequencies = [line for spacing in plan.spacings_hz for line in plan.tones(spacing)]
    ac = ac_gains(folder / AC_FILE, frequencies)
    figures, notes, slopes = {}, [], []

    for spacing in plan.spacings_hz:
        runs = {power: lines_of_run(folder / wave_file(spacing, power), plan, spacing, power, bins[spacing])
                for power in plan.powers_dbm}
        label = spacing_label(spacing)
        f1, f2 = plan.tones(spacing)

        # small-signal gain, from the two powers with the third-order compression taken out
        for tone, frequency in (("f1", f1), ("f2", f2)):
            gain_low = runs[low][tone] / source_amplitude(low)
            gain_high = runs[high][tone] / source_amplitude(high)
            ratio = 10 ** (rise / 10)
            gain = (ratio * gain_low - gain_high) / (ratio - 1)
            if gain <= 0:
                raise Ip3Error(f"{label}: the small-signal gain at {frequency / 1e9:.6f} GHz extrapolates to "
                               f"{gain:.4e}, so the two powers are far from small-signal")
            error_db = 20 * math.log10(gain / ac[frequency])
            notes.append(f"{label} gain at {frequency / 1e9:.6f} GHz: transient {20 * math.log10(gain):.5f} "
                         f"dB, ac {20 * math.log10(ac[frequency]):.5f} dB, difference {error_db:+.5f} dB")
            if abs(error_db) > GAIN_TOLERANCE_DB:
                raise Ip3Error(f"{label}: the transient's small-signal gain at {frequency / 1e9:.6f} GHz is "
                               f"{error_db:+.5f} dB off the ac gain, beyond {GAIN_TOLERANCE_DB} dB")

        for product, tone in (("lower", "f1"), ("upper", "f2")):
            fundamental = {power: load_dbm(runs[power][tone]) for power in plan.powers_dbm}
            im3 = {power: load_dbm(runs[power][product]) for power in plan.powers_dbm}
            slope = (im3[high] - im3[low]) / rise
            fundamental_slope = (fundamental[high] - fundamental[low]) / rise
            if abs(slope - 3) > SLOPE_TOLERANCE:
                raise Ip3Error(f"{label} {product}: the IM3 slope is {slope:.4f} dB/dB, off 3 by more than "
                               f"{SLOPE_TOLERANCE}")
            if abs(fundamental_slope - 1) > FUNDAMENTAL_SLOPE_TOLERANCE:
                raise Ip3Error(f"{label} {product}: the fundamental's slope is {fundamental_slope:.4f} "
                               f"dB/dB, off 1 by more than {FUNDAMENTAL_SLOPE_TOLERANCE}")
            slopes.append(slope)
            figures[f"iip3_{label}_{product}_dbm"] = low + (fundamental[low] - im3[low]) / 2
            figures[f"iip3_extrapolated_{label}_{product}_dbm"] = \
                low + (fundamental[low] - im3[low]) / (slope - fundamental_slope)

    points = [value for name, value in figures.items() if not name.startswith("iip3_extrapolated")]
    extrapolated = [value for name, value in figures.items() if name.startswith("iip3_extrapolated")]
    summary = {"iip3_dbm": min(points), "iip3_extrapolated_dbm": min(extrapolated),
               "ip3_slope_min": min(slopes), "ip3_slope_max": max(slopes)}
    figures = {**summary, **figures}
    if not all(math.isfinite(value) for value in figures.values()):
        raise Ip3Error(f"a figure is not finite: {figures}")
    return figures, notes


def main(argv):
    if len(argv) > 2:
        print("usage: ip3.py [FOLDER]; without FOLDER, $SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ip3: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures, notes = measure(folder)
    except Ip3Error as err:
        print(f"ip3: {err}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
