import math
from pathlib import Path

SECONDS_PER_DAY = 86400.0


class EstimateError(Exception):
    pass


def read_record(path):
    """Noise record of the model: a line 'step SECONDS', then one value (V) a line."""
    path = Path(path)
    if not path.is_file():
        raise EstimateError(f"noise record {path} is missing")
    lines = path.read_text().split("\n")
    head = lines[0].split()
    if len(head) != 2 or head[0] != "step":
        raise EstimateError(f"{path}: first line must be 'step SECONDS'")
    try:
        step = float(head[1])
        values = [float(line) for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise EstimateError(f"{path}: unreadable value ({error})") from None
    if not step > 0.0:
        raise EstimateError(f"{path}: step must be positive")
    if len(values) < 1000:
        raise EstimateError(f"{path}: {len(values)} values, too short for spectral moments")
    if not all(math.isfinite(value) for value in values):
        raise EstimateError(f"{path}: value not finite")
    return step, values


def read_counts(path):
    """Lines 'LEVEL_V CROSSINGS WAKES' counted on the model at lowered thresholds."""
    path = Path(path)
    if not path.is_file():
        raise EstimateError(f"count file {path} is missing")
    counts = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3:
            raise EstimateError(f"{path}:{number}: expected 'level crossings wakes'")
        try:
            level, crossings, wakes = float(fields[0]), int(fields[1]), int(fields[2])
        except ValueError:
            raise EstimateError(f"{path}:{number}: unreadable count line") from None
        if crossings < 0 or wakes < 0 or wakes > crossings or not level > 0.0:
            raise EstimateError(f"{path}:{number}: impossible counts")
        counts.append((level, crossings, wakes))
    if not counts:
        raise EstimateError(f"{path}: no counts")
    return counts


def spectral_moments(step, values):
    """Variance m0 and Rice's zero up-crossing rate sqrt(m2/m0), m2 from differences."""
    count = len(values)
    mean = sum(values) / count
    m0 = sum((value - mean) ** 2 for value in values) / count
    if not m0 > 0.0:
        raise EstimateError("noise record has no variance")
    slope = [(values[k + 1] - values[k]) / step for k in range(count - 1)]
    slope_mean = sum(slope) / len(slope)
    m2 = sum((value - slope_mean) ** 2 for value in slope) / len(slope) / (2.0 * math.pi) ** 2
    return m0, math.sqrt(m2 / m0)


def rice_rate(level, m0, zero_rate):
    """Up-crossings a second of a Gaussian process through level."""
    return zero_rate * math.exp(-level ** 2 / (2.0 * m0))


def survival_share(counts):
    """Share of crossings that went on to a WAKE: the largest over the levels.

    The share falls as the level rises, because excursions above a higher level
    are shorter, so the largest share at the lowered levels bounds it at the
    real threshold.
    """
    shares = [wakes / crossings for _, crossings, wakes in counts if crossings > 0]
    if not shares:
        raise EstimateError("no crossing at any lowered level, so no survival share")
    return max(shares)


def false_wakes_per_day(level, m0, zero_rate, share):
    return rice_rate(level, m0, zero_rate) * share * SECONDS_PER_DAY
