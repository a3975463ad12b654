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


# THE COLUMN
FULL_COUNT = 4095


def parse_column(text):
    """{'pixels': n, 'charges': [...], 'offsets': {pixel: (offset_e, code)}, 'curves': {pixel: (code,
    pulses, [counts])}, 'counts': [(pixel, rate, window_ns, sent, counted)], 'failures': n} of one
    corner's column run (model/column_scan_tb.sv)."""
    pixels, charges, failures = None, None, None
    offsets, curves, counts = {}, {}, []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] not in ("column", "pixel", "charges", "count", "failures"):
            continue
        try:
            if words[0] == "column" and words[2] == "pixels":
                pixels = int(words[3])
                if pixels < 1:
                    raise ValueError
            elif words[0] == "charges":
                count, first, step = int(words[2]), float(words[3]), float(words[4])
                if count < 2 or step <= 0:
                    raise ValueError
                charges = [first + step * k for k in range(count)]
            elif words[0] == "pixel":
                pixel, offset_e, code = int(words[2]), float(words[3]), int(words[4])
                if len(words) != 5 or pixel in offsets or not 0 <= code <= 31:
                    raise ValueError
                offsets[pixel] = (offset_e, code)
            elif words[0] == "column":
                pixel, code, pulses = int(words[2]), int(words[3]), int(words[4])
                values = [int(w) for w in words[5:]]
                if charges is None or len(values) != len(charges) or pixel in curves or pulses < 1:
                    raise ValueError
                if any(not 0 <= v <= pulses for v in values):
                    raise ValueError
                curves[pixel] = (code, pulses, values)
            elif words[0] == "count":
                pixel, rate, window_ns = int(words[2]), float(words[3]), float(words[4])
                sent, counted = int(words[5]), int(words[6])
                if len(words) != 7 or rate <= 0 or window_ns <= 0 or sent < 0 or not 0 <= counted <= FULL_COUNT:
                    raise ValueError
                counts.append((pixel, rate, window_ns, sent, counted))
            else:
                failures = int(words[2])
        except (ValueError, IndexError):
            raise MeasureError(f"column scan: line {number} can't be read: {line.strip()!r}") from None
    if pixels is None or failures is None:
        raise MeasureError("column scan: the run printed no header or no failures line (cut short?)")
    for name, table in (("pixel", offsets), ("column", curves)):
        if sorted(table) != list(range(pixels)):
            raise MeasureError(f"column scan: {name} lines for {len(table)} of {pixels} pixels")
    if counts and sorted(c[0] for c in counts) != list(range(pixels)):
        raise MeasureError(f"column scan: count lines for {len(counts)} of {pixels} pixels")
    return {"pixels": pixels, "charges": charges, "offsets": offsets, "curves": curves, "counts": counts,
            "failures": failures}


def fifty_percent_point(charges, counts, pulses):
    """Charge at which a pixel's S-curve, counts of pulses at each charge, rises through one half."""
    if pulses < 1 or len(counts) != len(charges):
        raise MeasureError("fifty_percent_point: need one count per charge and one pulse or more")
    if any(not 0 <= c <= pulses for c in counts):
        raise MeasureError("fifty_percent_point: a count lies outside 0 to the pulses sent")
    return crossing(charges, [c / pulses for c in counts])


def column_thresholds(run):
    """{pixel: 50 % point} of every pixel of a column run."""
    return {pixel: fifty_percent_point(run["charges"], values, pulses)
            for pixel, (_, pulses, values) in run["curves"].items()}


def count_rate(rows):
    """One entry per rate sent, lowest first: {'rate', 'pixels', 'sent_rate', 'counted_rate',
    'share', 'saturated'}; rates in 1/s over the window, shared by every pixel of the column."""
    if not rows:
        raise MeasureError("count_rate: no pixels")
    windows = {window_ns for _, _, window_ns, _, _ in rows}
    if len(windows) != 1:
        raise MeasureError("count_rate: the pixels' windows differ")
    window_s = windows.pop() * 1e-9
    groups = {}
    for _, rate, window_ns, sent, counted in rows:
        if rate <= 0 or window_ns <= 0 or sent < 0 or not 0 <= counted <= FULL_COUNT:
            raise MeasureError("count_rate: a rate, window, sent or counted value out of range")
        groups.setdefault(rate, []).append((sent, counted))
    out = []
    for rate in sorted(groups):
        members = groups[rate]
        sent_rate = sum(s for s, _ in members) / (len(members) * window_s)
        counted_rate = sum(c for _, c in members) / (len(members) * window_s)
        out.append({"rate": rate, "pixels": len(members), "sent_rate": sent_rate, "counted_rate": counted_rate,
                    "share": counted_rate / sent_rate if sent_rate > 0 else float("nan"),
                    "saturated": sum(1 for _, c in members if c == FULL_COUNT)})
    return out
