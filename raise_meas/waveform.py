import numpy as np

from . import MeasureError


def trapezoid(time, values):
    return float(np.sum(np.diff(time) * (values[1:] + values[:-1])) / 2)


def split_integral(time, values):
    # insert the zero crossings so that both clipped parts integrate exactly
    sign = np.sign(values)
    where = np.flatnonzero(sign[:-1] * sign[1:] < 0)
    slope = (values[where + 1] - values[where]) / (time[where + 1] - time[where])
    zeros = time[where] - values[where] / slope
    time = np.insert(time, where + 1, zeros)
    values = np.insert(values, where + 1, 0.0)
    return trapezoid(time, np.maximum(values, 0.0)), trapezoid(time, np.maximum(-values, 0.0))


def value_at(time, values, instant):
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"t = {instant:g} s lies outside the simulated time [{time[0]:g}, {time[-1]:g}] s")
    return float(np.interp(instant, time, values))


def crossings(time, values, level):
    """Interpolated times where values cross level, with True for a rising crossing."""
    high = values >= level
    where = np.flatnonzero(high[1:] != high[:-1])
    start, end = values[where], values[where + 1]
    times = time[where] + (level - start) * (time[where + 1] - time[where]) / (end - start)
    return times, high[where + 1]


class Window:
    def __init__(self, time, start, stop, label="window"):
        first, last = time[0], time[-1]
        slack = 1e-6 * (last - first)
        if not start < stop:
            raise MeasureError(f"{label} [{start:g}, {stop:g}] s is empty")
        if start < first - slack or stop > last + slack:
            raise MeasureError(
                f"{label} [{start:g}, {stop:g}] s lies outside the simulated time [{first:g}, {last:g}] s"
            )
        self.label = label
        self.start = max(start, first)
        self.stop = min(stop, last)
        self._source = time
        self._inner = slice(
            int(np.searchsorted(time, self.start, side="right")),
            int(np.searchsorted(time, self.stop, side="left")),
        )
        self.time = np.concatenate(([self.start], time[self._inner], [self.stop]))

    def take(self, values):
        ends = np.interp([self.start, self.stop], self._source, values)
        return np.concatenate((ends[:1], values[self._inner], ends[1:]))

    def integral(self, values):
        return trapezoid(self.time, self.take(values))

    def mean(self, values):
        return self.integral(values) / (self.stop - self.start)

    def minimum(self, values):
        return float(np.min(self.take(values)))

    def maximum(self, values):
        return float(np.max(self.take(values)))

    def time_of_minimum(self, values):
        return float(self.time[int(np.argmin(self.take(values)))])

    def slope(self, values):
        """Least-squares slope of the straight line through the interpolated waveform, weighted by time."""
        local = self.take(values)
        centre = (self.start + self.stop) / 2

        # simpson's rule is exact for the product of two straight segments
        left, right = self.time[:-1] - centre, self.time[1:] - centre
        middle = (left + right) / 2 * (local[:-1] + local[1:]) / 2
        moment = np.sum((right - left) / 6 * (left * local[:-1] + 4 * middle + right * local[1:]))
        return float(moment / ((self.stop - self.start) ** 3 / 12))

    def peak_to_peak(self, values):
        local = self.take(values)
        return float(np.max(local) - np.min(local))

    def positive_negative(self, values):
        return split_integral(self.time, self.take(values))

    def crossings(self, values, level):
        return crossings(self.time, self.take(values), level)

    def segments(self, values, level, edge):
        """Spans from each crossing of the given edge to the next crossing back, both inside the window."""
        times, rising = self.crossings(values, level)
        wanted = edge == "rise"
        return [
            (float(times[index]), float(times[index + 1]))
            for index in range(len(times) - 1)
            if rising[index] == wanted
        ]

    def first_reach(self, values, level, edge):
        """First time in the window at which values are at or past level on the side the edge leads to."""
        times, rising = self.crossings(values, level)
        local_start = np.interp(self.start, self._source, values)
        if (local_start >= level) == (edge == "rise"):
            return self.start
        wanted = edge == "rise"
        for instant, direction in zip(times, rising):
            if direction == wanted:
                return float(instant)
        return None
