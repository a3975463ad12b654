"""One-bit signals from a VCD file that ngspice's eprvcd writes for XSPICE event nodes."""
import re

from girnel.measure import MeasureError

_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def changes(text, name):
    """(time in seconds, 0 or 1) at each change of the one-bit signal `name`, the initial value
    first (at time 0). A missing signal, timescale or value, or an unknown value (x, z) fails."""
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not scale:
        raise MeasureError("vcd: no timescale")
    unit = int(scale.group(1)) * _UNITS[scale.group(2)]
    codes = {m.group(2): m.group(1) for m in re.finditer(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", text)}
    if name not in codes:
        raise MeasureError(f"vcd: no one-bit signal {name}")
    code = codes[name]
    body = text.split("$enddefinitions", 1)[-1]
    now, found = 0.0, []
    for token in body.split():
        if token.startswith("#"):
            try:
                now = int(token[1:]) * unit
            except ValueError:
                raise MeasureError(f"vcd: bad time {token}") from None
        elif token[1:] == code and token[0] in "01xXzZ":
            if token[0] not in "01":
                raise MeasureError(f"vcd: {name} is unknown at {now:g} s")
            found.append((now, int(token[0])))
    if not found:
        raise MeasureError(f"vcd: {name} has no value")
    return found


def step_waveform(found, t_end, high=1.0):
    """The changes as a waveform of vertical steps from 0 to t_end, for the waveform measures."""
    if t_end <= found[-1][0]:
        raise MeasureError("vcd: the waveform must end after the last change")
    t, v = [0.0], [found[0][1] * high]
    for when, bit in found[1:]:
        t += [when, when]
        v += [v[-1], bit * high]
    t.append(t_end)
    v.append(v[-1])
    return t, v
