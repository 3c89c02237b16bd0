"""Numbers as SPICE writes them, with their scale suffix (4.8e-16, 25f, 1.2meg, 40)."""

import re

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


def spice_value(text: str) -> float:
    """The value of a SPICE number; ValueError if text is not one."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    number, suffix = match.groups()
    return float(number) * (SUFFIX[suffix.lower()] if suffix else 1.0)
