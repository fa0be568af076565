import math
from pathlib import Path

import numpy as np

from placemix.measure import read_rows

# a read tone must stand this far above both neighbouring bins; 20 dB bounds the
# scalloping of a tone that is off its bin to 0.12 dB
CLEARANCE_DB = 20.0
GRID_TOLERANCE = 1e-6


class FftError(ValueError):
    pass


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    rows = read_rows(path, FftError)

    header = [name.lower() for name in rows[0][1]]
    wanted = ["time", *[name.lower() for name in names]]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise FftError(f"{path} has no column {' '.join(missing)} (header {' '.join(rows[0][1])})")

    values = []
    for index, fields in rows[1:]:
        if len(fields) != len(header):
            raise FftError(f"{path} line {index}: {len(fields)} fields, the header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise FftError(f"{path} line {index}: {' '.join(fields)!r} is not a row of numbers") from None
        if not all(math.isfinite(value) for value in row):
            raise FftError(f"{path} line {index}: a value is not finite")
        values.append(row)
    if len(values) < 2:
        raise FftError(f"{path} holds fewer than two samples")

    data = np.array(values)
    return {name: data[:, header.index(name)] for name in wanted}


def window(time, length):
    """Index range of one coherent window of the given length from the first sample."""
    time = np.asarray(time, dtype=float)
    steps = np.diff(time)
    if time.ndim != 1 or steps.size == 0:
        raise FftError("the time axis holds fewer than two samples")
    step = float(np.median(steps))
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-3 * step:
        raise FftError("the samples are not evenly spaced in time (linearize the vectors first)")
    count = length / step
    if abs(count - round(count)) > 1e-6 * count:
        raise FftError(f"the window of {length:.6g} s is no whole number of {step:.6g} s steps")
    count = int(round(count))
    if time.size < count:
        raise FftError(f"{time.size} samples of {step:.6g} s are short of the {length:.6g} s window "
                       f"({count} samples)")
    return slice(0, count), step


class Spectrum:
    """One-sided peak amplitudes of a coherent window, bin k at k / length."""

    def __init__(self, samples, length):
        self.samples = np.asarray(samples, dtype=float)
        self.length = length
        self.bins = np.fft.rfft(self.samples) / self.samples.size
        self.bins[1:] *= 2

    @property
    def dc(self):
        return float(self.bins[0].real)

    def index(self, frequency):
        position = frequency * self.length
        index = int(round(position))
        if abs(position - index) > GRID_TOLERANCE * max(1.0, position):
            raise FftError(f"{frequency:.6g} Hz is off the {1 / self.length:.6g} Hz grid")
        if not 0 < index < self.bins.size - 1:
            raise FftError(f"{frequency:.6g} Hz lies outside the spectrum of this window")
        return index

    def neighbours(self, index):
        return [abs(self.bins[near]) for near in (index - 1, index + 1) if near >= 1]

    def clear(self, index, clearance_db=CLEARANCE_DB):
        peak = abs(self.bins[index])
        return peak > 0 and all(peak >= near * 10 ** (clearance_db / 20)
                                for near in self.neighbours(index))

    def tone(self, frequency, what="tone", clearance_db=CLEARANCE_DB):
        """Complex peak amplitude at a grid frequency, refused where the bin does not stand clear."""
        index = self.index(frequency)
        if not self.clear(index, clearance_db):
            levels = ", ".join(f"{level:.3g}" for level in self.neighbours(index))
            raise FftError(f"{what} at {frequency:.6g} Hz ({abs(self.bins[index]):.3g}) does not stand "
                           f"{clearance_db:g} dB above its neighbours ({levels}): off the grid or in the floor")
        return complex(self.bins[index])

    def bound(self, frequency):
        """The bin's amplitude, or its largest neighbour where the bin is in the floor."""
        index = self.index(frequency)
        if self.clear(index):
            return abs(self.bins[index]), True
        return max([abs(self.bins[index]), *self.neighbours(index)]), False


def spectra(table, names, length):
    span, step = window(table["time"], length)
    return {name: Spectrum(table[name][span], length) for name in names}, step


def db(ratio):
    if not ratio > 0:
        raise FftError(f"cannot take the level of {ratio!r}")
    return 20 * math.log10(ratio)

