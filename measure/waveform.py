import math

import numpy as np
from scipy.interpolate import CubicSpline

from measure.report import MeasureError

Z0 = 50.0
SAMPLES_PER_PERIOD = 64


# POWER IN 50 OHM
def available_dbm(vemf):
    return 10 * math.log10(vemf**2 / (8 * Z0) / 1e-3)


def emf_for_dbm(dbm):
    return math.sqrt(8 * Z0 * 1e-3 * 10 ** (dbm / 10))


def delivered_dbm(amplitude):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(np.asarray(amplitude) ** 2 / (2 * Z0) / 1e-3)


# UNIFORM RESAMPLING
class Waveform:
    def __init__(self, time, values, name="signal"):
        time = np.asarray(time, dtype=float)
        values = np.asarray(values, dtype=float)
        if time.ndim != 1 or time.shape != values.shape:
            raise MeasureError(f"time and {name} differ in length")
        if time.size < 4:
            raise MeasureError(f"{name} has only {time.size} time points")
        if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
            raise MeasureError(f"time or {name} holds NaN or infinite values")
        if np.any(np.diff(time) < 0):
            raise MeasureError("time runs backwards")

        # ngspice can repeat a time point at a breakpoint, which the spline refuses;
        # keep the later sample of each repeat.
        keep = np.append(np.diff(time) > 0, True)
        self.time = time[keep]
        self.values = values[keep]
        self.name = name
        self.start = self.time[0]
        self.stop = self.time[-1]

        # Cubic, not linear: linear interpolation shaves a tone by about (w dt)^2 / 12,
        # which is tenths of a dB on coarse transient steps.
        self._spline = CubicSpline(self.time, self.values)

    def sample(self, start, stop, count):
        slack = 1e-6 * (stop - start)
        if start < self.start - slack or stop > self.stop + slack or stop <= start:
            raise MeasureError(
                f"{self.name} spans {self.start:.6g} s to {self.stop:.6g} s,"
                f" which does not cover {start:.6g} s to {stop:.6g} s"
            )
        times = start + (stop - start) * np.arange(count) / count
        return times, self._spline(times)

    def phasors(self, freqs, start, stop):
        freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
        span = stop - start
        for freq in freqs:
            cycles = freq * span
            if freq <= 0 or abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles) or round(cycles) < 1:
                raise MeasureError(
                    f"a window of {span:.6g} s holds {cycles:.6g} periods of {freq:.6g} Hz,"
                    " not a whole number"
                )

        count = math.ceil(span * freqs.max() * SAMPLES_PER_PERIOD)
        times, samples = self.sample(start, stop, count)
        return np.array([2 / count * np.sum(samples * np.exp(-2j * np.pi * freq * times)) for freq in freqs])

    def amplitudes(self, freqs, start, stop):
        return np.abs(self.phasors(freqs, start, stop))

    def amplitude(self, freq, start, stop):
        return float(self.amplitudes(freq, start, stop)[0])

    # SLIDING ENVELOPE
    def envelope(self, freq, periods=1):
        step = 1 / (freq * SAMPLES_PER_PERIOD)
        length = SAMPLES_PER_PERIOD * periods
        count = math.floor((self.stop - self.start) / step * (1 + 1e-12)) + 1
        if count < length:
            raise MeasureError(f"{self.name} is shorter than {periods} period(s) of {freq:.6g} Hz")

        times = self.start + step * np.arange(count)
        mixed = self._spline(times) * np.exp(-2j * np.pi * freq * times)
        sums = np.concatenate(([0], np.cumsum(mixed)))
        envelope = 2 / length * np.abs(sums[length:] - sums[:-length])
        centers = times[: count - length + 1] + (length - 1) * step / 2
        return centers, envelope
