"""Capacitances of the extracted preamp that set the pole-zero ratio: the drawn Cf and Cpz, the
wiring in parallel with each (IN or FB to OUT, OUT to SHI) and the ratio Cpz/Cf they give."""
import re
import sys

CAP_AREA = 1.5e-3     # F/m2, cap_cmim at typical
CAP_EDGE = 40e-18     # F/m, cap_cmim's sidewall
SUFFIX = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, 'k': 1e3, 'meg': 1e6, 'g': 1e9}
NUMBER = re.compile(r'^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?:(meg|[fpnumkg])[a-z]*)?$')


class StrayError(ValueError):
    """The netlist can't give the asked capacitances (missing, garbled or incomplete)."""


def number(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise StrayError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def subckt_lines(text, name='preamp'):
    """The cards of one subcircuit, continuation lines joined, comments dropped."""
    cards = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith('*'):
            continue
        if line.startswith('+') and cards:
            cards[-1] += ' ' + line[1:].strip()
        else:
            cards.append(line)
    body, inside = [], False
    for card in cards:
        words = card.split()
        if words[0].lower() == '.subckt' and len(words) > 1 and words[1].lower() == name:
            inside = True
            continue
        if inside and words[0].lower() == '.ends':
            return body
        if inside:
            body.append(card)
    raise StrayError(f"no complete subcircuit {name!r}")


def capacitances(text):
    """Drawn and stray capacitances (F) between the pole-zero nets, and the unit counts."""
    pair = lambda a, b: frozenset((a.upper(), b.upper()))
    cf_pair, cpz_pair = pair('OUT', 'FB'), pair('OUT', 'SHI')
    feedback = {pair('OUT', 'FB'), pair('OUT', 'IN')}
    result = {'cf': 0.0, 'cpz': 0.0, 'cf_stray': 0.0, 'cpz_stray': 0.0, 'mf': 0, 'mpz': 0}
    for card in subckt_lines(text):
        words = card.split()
        kind = words[0][0].lower()
        if kind == 'c':
            if len(words) < 4:
                raise StrayError(f"capacitor card too short: {card!r}")
            nets, value = pair(words[1], words[2]), number(words[3])
            if nets in feedback:
                result['cf_stray'] += value
            elif nets == cpz_pair:
                result['cpz_stray'] += value
        elif kind == 'x' and len(words) > 3 and words[3].lower() == 'cap_cmim':
            params = dict(w.lower().split('=', 1) for w in words[4:] if '=' in w)
            if 'w' not in params or 'l' not in params:
                raise StrayError(f"cap_cmim without w and l: {card!r}")
            w, l = number(params['w']), number(params['l'])
            value = CAP_AREA * w * l + CAP_EDGE * 2 * (w + l)
            nets = pair(words[1], words[2])
            if nets == cf_pair:
                result['cf'] += value
            elif nets == cpz_pair:
                result['cpz'] += value
        elif kind == 'x' and len(words) > 5 and words[5].lower().endswith('nmos'):
            diffusions, gate = pair(words[1], words[3]), words[2].upper()
            if gate == 'VGF' and diffusions == cf_pair:
                result['mf'] += 1
            elif gate == 'VGF' and diffusions == cpz_pair:
                result['mpz'] += 1
    if result['cf'] <= 0 or result['cpz'] <= 0 or result['mf'] == 0:
        raise StrayError("no Cf, Cpz or Mf found between OUT, FB and SHI")
    return result


def report(values):
    cf = values['cf'] + values['cf_stray']
    cpz = values['cpz'] + values['cpz_stray']
    return {
        'cf_drawn_ff': values['cf'] * 1e15,
        'in_out_stray_ff': values['cf_stray'] * 1e15,
        'cpz_drawn_ff': values['cpz'] * 1e15,
        'out_shi_stray_ff': values['cpz_stray'] * 1e15,
        'cpz_cf_drawn': values['cpz'] / values['cf'],
        'cpz_cf_extracted': cpz / cf,
        'mpz_mf': values['mpz'] / values['mf'],
    }


def main(argv):
    path = argv[1] if len(argv) > 1 else 'build/extracted/preamp.spice'
    try:
        with open(path) as f:
            figures = report(capacitances(f.read()))
    except (OSError, StrayError) as err:
        print(f"strays: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
