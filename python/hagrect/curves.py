import math
from pathlib import Path


class CurveError(RuntimeError):
    pass


def thin(samples, count):
    """At most count of a waveform's (time, value) samples, keeping the first, the last and each bin's extremes.

    The samples are split into count // 2 bins of equal length in index, and each bin keeps its lowest
    and highest sample in time order, so a spike of one sample survives.
    """
    if count < 4:
        raise CurveError(f"a thinned waveform needs four points at least, not {count}")
    if len(samples) < 2 or not all(len(pair) == 2 and all(map(math.isfinite, pair)) for pair in samples):
        raise CurveError("the waveform is empty or holds a value that is not a finite number")
    if any(b[0] <= a[0] for a, b in zip(samples, samples[1:])):
        raise CurveError("the waveform's times do not rise")
    if len(samples) <= count:
        return list(samples)

    bins = (count - 2) // 2
    inner = samples[1:-1]
    kept = []
    for index in range(bins):
        part = inner[index * len(inner) // bins:(index + 1) * len(inner) // bins]
        if part:
            extremes = {min(part, key=lambda pair: pair[1]), max(part, key=lambda pair: pair[1])}
            kept += sorted(extremes)
    return [samples[0], *kept, samples[-1]]


def one_file(folder, pattern):
    """The single file under folder that matches pattern."""
    found = sorted(Path(folder).glob(pattern))
    if len(found) != 1:
        raise CurveError(f"{len(found)} files match {pattern} under {folder}, not one")
    return found[0]
