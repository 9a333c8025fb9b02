"""Waveform tables written by ngspice's wrdata, and the crossings and averages taken from them."""

import math
import os
import sys
from pathlib import Path


class WaveformError(Exception):
    """A waveform file that is missing, empty, garbled or too short for the figure asked of it."""


class Trace:
    """One wrdata table with a single time column and named vectors."""

    def __init__(self, columns, source="waveform"):
        self.columns = columns
        self.source = source
        self.time = columns["time"]

    def __getitem__(self, name):
        try:
            return self.columns[name]
        except KeyError:
            raise WaveformError(f"{self.source} has no vector {name}") from None

    def __contains__(self, name):
        return name in self.columns


def read(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path} holds fewer than two samples")

    names = lines[0]
    if names[0] != "time" or len(set(names)) != len(names):
        raise WaveformError(f"{path} has no header of distinct vector names after time")

    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise WaveformError(f"{path} line {number} has {len(words)} values for {len(names)} vectors")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path} line {number} is not numeric") from None
        if not all(map(math.isfinite, values)):
            raise WaveformError(f"{path} line {number} holds a value that is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)

    time = columns["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path} has time running backwards")
    return Trace(columns, str(path))


def crossings(time, values, level, edge):
    """Times at which values cross level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge}")
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        rising = before < 0 <= after
        falling = before >= 0 > after
        if (edge == "rise" and rising) or (edge == "fall" and falling):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, when):
    """The value at one time, interpolated between samples."""
    if not time[0] <= when <= time[-1]:
        raise WaveformError(f"{when:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    for index in range(1, len(time)):
        if time[index] >= when:
            span = time[index] - time[index - 1]
            share = 0.0 if span == 0 else (when - time[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def mean(time, values, start, stop):
    """The time average over [start, stop], by the trapezoidal rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def bench_main(argv, module, benches, empty=None):
    """Print the figures of one bench as 'name = value' lines; 1 where the waveforms can't be read."""
    if len(argv) not in (2, 3) or argv[1] not in benches:
        print(f"usage: python3 -m {module} {{{','.join(benches)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading the {argv[1]} waveforms in {folder}", file=sys.stderr)
    try:
        figures = benches[argv[1]](folder)
    except WaveformError as problem:
        print(f"zqpad: {problem}", file=sys.stderr)
        return 1
    if not figures and empty:
        print(f"zqpad: {empty}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0
