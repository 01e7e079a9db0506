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
