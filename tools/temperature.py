"""Centre-frequency drift over temperature with the trim code held."""

import math
import re

TEMP_LINE = re.compile(r"^\.temp\b.*$", re.IGNORECASE | re.MULTILINE)


class DriftError(Exception):
    pass


def header_at(text, temp):
    """The corner's model lines with its temperature replaced; process and supply are kept."""
    if not math.isfinite(temp):
        raise DriftError("temperature is not a number")
    if len(TEMP_LINE.findall(text)) != 1:
        raise DriftError("the header must hold exactly one .temp line")
    return TEMP_LINE.sub(f".temp {temp:g}", text)


def drift_pct(reference, value):
    """Signed change of `value` against `reference`, in %."""
    if not (math.isfinite(reference) and math.isfinite(value)) or reference <= 0 or value <= 0:
        raise DriftError(f"centre frequencies must be positive ({reference}, {value})")
    return 100 * (value / reference - 1)


def worst_drift(drifts):
    """Largest magnitude of the signed drifts."""
    drifts = list(drifts)
    if not drifts or not all(math.isfinite(drift) for drift in drifts):
        raise DriftError("no drift or not a number")
    return max(abs(drift) for drift in drifts)


# HOLDING DEVICES AT ANOTHER TEMPERATURE

def _subckt_spans(lines, names):
    """Index ranges of the bodies of the named subcircuits."""
    spans, start, current = [], None, None
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] == [".subckt"] and len(words) > 1 and words[1] in names:
            start, current = index + 1, words[1]
        elif words[:1] == [".ends"] and start is not None:
            spans.append((current, start, index))
            start = current = None
    return spans


def held(netlist, subckts, pattern, delta):
    """The netlist with every device line of `subckts` that matches `pattern` run `delta` K
    from the circuit's temperature (the kit's trise parameter). Returns (text, count)."""
    if not math.isfinite(delta):
        raise DriftError("temperature offset is not a number")
    matcher = re.compile(pattern, re.IGNORECASE)
    lines = netlist.splitlines()
    spans = _subckt_spans(lines, set(subckts))
    found = {name for name, _, _ in spans}
    if set(subckts) - found:
        raise DriftError("no subcircuit " + ", ".join(sorted(set(subckts) - found)))
    count = 0
    for _, start, stop in spans:
        for index in range(start, stop):
            line = lines[index]
            if line[:1] not in "xX" or not matcher.search(line):
                continue
            if re.search(r"\btrise\s*=", line, re.IGNORECASE):
                raise DriftError(f"device already offset: {line.split()[0]}")
            lines[index] = f"{line} trise={delta:g}"
            count += 1
    if count == 0:
        raise DriftError(f"no device matches {pattern!r}")
    return "\n".join(lines) + "\n", count


def with_parameter(netlist, subckt, name, value):
    """The netlist with the `.param name=...` line of `subckt` set to `value`."""
    if not math.isfinite(value):
        raise DriftError(f"{name} is not a number")
    lines = netlist.splitlines()
    spans = _subckt_spans(lines, {subckt})
    if len(spans) != 1:
        raise DriftError(f"expected one subcircuit {subckt}")
    _, start, stop = spans[0]
    line = re.compile(rf"^\.param\s+{re.escape(name)}\s*=\s*(\S+)(.*)$", re.IGNORECASE)
    count = 0
    for index in range(start, stop):
        match = line.match(lines[index])
        if match:
            lines[index] = f".param {name}={value:g}{match.group(2)}"
            count += 1
    if count != 1:
        raise DriftError(f"{subckt} holds {count} lines .param {name}")
    return "\n".join(lines) + "\n"


def forced(netlist, subckt, node, reference, value):
    """The netlist with `node` of `subckt` held `value` volts above `reference` by a source."""
    if not math.isfinite(value):
        raise DriftError(f"held voltage of {node} is not a number")
    lines = netlist.splitlines()
    spans = _subckt_spans(lines, {subckt})
    if len(spans) != 1:
        raise DriftError(f"expected one subcircuit {subckt}")
    _, start, stop = spans[0]
    header = lines[start - 1].split()
    nets = set(header[2:])
    for line in lines[start:stop]:
        if line[:1] in "xXmMrRcCvViIdDeEgGbB":
            nets.update(word for word in line.split()[1:] if "=" not in word)
    for net in (node, reference):
        if net not in nets:
            raise DriftError(f"{subckt} has no net {net}")
    source = f"Vhold_{node} {node} {reference} dc {value:.6g}"
    return "\n".join(lines[:stop] + [source] + lines[stop:]) + "\n"
