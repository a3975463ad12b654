"""The model's scans: S-curves before and after trim, thresholds, count rate and dead time.

Reads what model/scan_tb.sv prints; raises MeasureError on a line it can't read or a scan
that can't give its figure.
"""
import math

from girnel.measure import MeasureError


def parse(text):
    """{'charges': [...], 'curves': [(seed, code, pass, trials, [counts])], 'rates': [(electrons,
    rate, photons, edges, high_ns, span_ns)]} of one corner's run."""
    charges, curves, rates = None, [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] not in ("charges", "curve", "rate"):
            continue
        try:
            if words[0] == "charges":
                count, first, step = int(words[2]), float(words[3]), float(words[4])
                charges = [first + step * k for k in range(count)]
            elif words[0] == "curve":
                seed, code, which, trials = int(words[2]), int(words[3]), words[4], int(words[5])
                counts = [int(w) for w in words[6:]]
                if which not in ("before", "after") or charges is None or len(counts) != len(charges):
                    raise ValueError
                if trials < 1 or any(not 0 <= c <= trials for c in counts):
                    raise ValueError
                curves.append((seed, code, which, trials, counts))
            else:
                electrons, rate = float(words[2]), float(words[3])
                photons, edges = int(words[4]), int(words[5])
                high_ns, span_ns = float(words[6]), float(words[7])
                if len(words) != 8 or photons < 1 or edges < 0 or span_ns <= 0:
                    raise ValueError
                rates.append((electrons, rate, photons, edges, high_ns, span_ns))
        except (ValueError, IndexError):
            raise MeasureError(f"scan: line {number} can't be read: {line.strip()!r}") from None
    if charges is None or not curves or not rates:
        raise MeasureError("scan: the run printed no charges, curves or rates")
    return {"charges": charges, "curves": curves, "rates": rates}


def crossing(charges, probabilities, level=0.5):
    """Charge at which the S-curve first rises through level, interpolated linearly."""
    if len(charges) != len(probabilities) or len(charges) < 2:
        raise MeasureError("crossing: need equal-length charges and probabilities")
    if any(b <= a for a, b in zip(charges, charges[1:])):
        raise MeasureError("crossing: the charges must rise")
    for k in range(1, len(charges)):
        p0, p1 = probabilities[k - 1], probabilities[k]
        if p0 < level <= p1:
            return charges[k - 1] + (charges[k] - charges[k - 1]) * (level - p0) / (p1 - p0)
    raise MeasureError("crossing: the S-curve does not cross the level inside the scan")


def thresholds(scan):
    """{'before': [e, ...], 'after': [...]} of every seed whose S-curve crosses one half."""
    out = {"before": [], "after": []}
    for _, _, which, trials, counts in scan["curves"]:
        out[which].append(crossing(scan["charges"], [c / trials for c in counts]))
    return out


def mean_sigma(values):
    if len(values) < 2:
        raise MeasureError("mean_sigma: need two values or more")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def dead_time(rates, counted):
    """Paralyzable dead time (s) that best fits counted = rate exp(-rate tau), by least squares of
    the counted share over the rates where at least a tenth is counted."""
    if len(rates) != len(counted) or len(rates) < 2:
        raise MeasureError("dead_time: need equal-length rates and counts")
    points = [(n, m) for n, m in zip(rates, counted) if n > 0 and 0.1 * n <= m]
    if len(points) < 2:
        raise MeasureError("dead_time: fewer than two rates with a tenth counted")

    def cost(tau):
        return sum((m / n - math.exp(-n * tau)) ** 2 for n, m in points)

    low, high = 0.0, 10.0 / max(n for n, _ in points)
    for _ in range(200):
        a, b = low + (high - low) / 3, high - (high - low) / 3
        if cost(a) < cost(b):
            high = b
        else:
            low = a
    return (low + high) / 2
