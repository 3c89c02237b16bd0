"""Parameter checks and SPICE text shared by the cell generators."""

from __future__ import annotations

from dataclasses import dataclass, field

from resin.layout import Canvas
from resin.tech import GRID, Rule


class ParameterError(ValueError):
    pass


@dataclass
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float

    def line(self) -> str:
        return (f"X{self.name} {self.d} {self.g} {self.s} {self.b} {self.model} "
                f"w={self.w:g} l={self.l:g}")


@dataclass
class Capacitor:
    name: str
    model: str
    top: str
    bottom: str
    w: float
    l: float

    def line(self) -> str:
        return f"X{self.name} {self.top} {self.bottom} {self.model} w={self.w:g} l={self.l:g}"


@dataclass
class Generated:
    """A drawn cell and the subcircuit written from the same parameters."""

    canvas: Canvas
    ports: list
    devices: list = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.canvas.cell.name

    def subckt(self) -> str:
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [device.line() for device in self.devices]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def check_params(generator: str, given: dict, known: dict) -> dict:
    unknown = sorted(set(given) - set(known))
    if unknown:
        raise ParameterError(
            f"{generator}: unknown parameter {', '.join(unknown)}; "
            f"known parameters are {', '.join(known)}")
    merged = dict(known)
    merged.update(given)
    return merged


def need_number(generator: str, name: str, value, rule: Rule | None = None,
                minimum: float | None = None) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{generator}: {name} must be a number in um, got {value!r}")
    if value <= 0:
        raise ParameterError(f"{generator}: {name} = {value} um must be positive")
    floor = rule.value if rule is not None else minimum
    if floor is not None and value < floor - 1e-9:
        where = f" ({rule})" if rule is not None else ""
        raise ParameterError(f"{generator}: {name} = {value} um is below {floor} um{where}")
    if abs(round(value / GRID) * GRID - value) > 1e-9:
        raise ParameterError(
            f"{generator}: {name} = {value} um is off the {GRID} um manufacturing grid (x.1b)")
    return float(value)


def need_count(generator: str, name: str, value, minimum: int) -> int:
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(f"{generator}: {name} must be a whole number, got {value!r}")
    if value < minimum:
        raise ParameterError(f"{generator}: {name} = {value} must be at least {minimum}")
    return value


def size_tag(value: float) -> str:
    return f"{value:g}".replace(".", "p")
