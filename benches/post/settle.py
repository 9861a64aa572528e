"""Time constants of the power sweep's bias networks, from one drive level entered from no drive."""
import math

import numpy as np

import pwr

# Five time constants: an exponential is that far once its distance to the final value stays
# below this share of its step. A response that rings counts by its envelope.
SETTLED_WITHIN = math.exp(-5)
# The last quarter of the record stands for the final value; it may still move by this share of
# the step, or the record is too short to tell a time constant.
SETTLED_SHARE = 0.02


def cycle_series(t, wave, f0, cycles, amplitude=False):
    """Per whole cycle of F0: the mean of WAVE, or the magnitude of its fundamental."""
    if amplitude:
        return np.array([abs(pwr.fourier(t, wave, f0, k / f0, (k + 1) / f0)) for k in range(cycles)])
    return np.array([pwr.mean(t, wave, k / f0, (k + 1) / f0) for k in range(cycles)])


def time_constant(series, name="series"):
    """The time constant, in cycles, of SERIES approaching its final value: a fifth of the cycles
    from its largest distance until it stays within SETTLED_WITHIN of its step, rounded up to a
    whole cycle."""
    series = np.asarray(series, dtype=float)
    if len(series) < 16 or not np.all(np.isfinite(series)):
        raise pwr.Fault(f"{name}: {len(series)} cycles or a value that is not finite")
    tail = series[-(len(series) // 4):]
    final = tail.mean()
    distance = np.abs(series - final)
    step = distance.max()
    if step == 0:
        raise pwr.Fault(f"{name}: no step to fit")
    if tail.max() - tail.min() > SETTLED_SHARE * step:
        raise pwr.Fault(f"{name}: still moving in its last quarter, {100 * (tail.max() - tail.min()) / step:.1f}% "
                        f"of its step")
    start = int(np.argmax(distance))
    last = int(np.nonzero(distance > SETTLED_WITHIN * step)[0][-1])
    return (last + 1 - start) / 5


def record_time_constants(data, f0, means, amplitudes=()):
    """{name: time constant in cycles} of one level's record: the cycle means of MEANS and the
    fundamental's magnitude of AMPLITUDES, each a (name, wave) pair."""
    t = data["time"]
    cycles = int(math.floor(t[-1] * f0 + 1e-6))
    found = {}
    for name, wave in means:
        found[name] = time_constant(cycle_series(t, wave, f0, cycles), name)
    for name, wave in amplitudes:
        found[name] = time_constant(cycle_series(t, wave, f0, cycles, amplitude=True), name)
    return found
