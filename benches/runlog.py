"""Figures printed as NAME = VALUE in a bench's run.log, read for the post scripts."""

import os
import sys
import tomllib
from pathlib import Path


class BenchError(RuntimeError):
    pass


def read_limits(path) -> dict:
    """The locked limits file as TOML; an unreadable or garbled file is a BenchError."""
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise BenchError(f"limits file {path} cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"limits file {path} is not readable TOML ({error})") from None


def read_values(text: str, pattern, names, noun: str, rejected: str = "bad or repeated",
                accept=lambda value: value == value, prefix: str = "") -> dict:
    """One number for each of names, from the lines that pattern matches as (name, value)."""
    values = {}
    for line in text.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"unreadable {noun} for {prefix}{name}: {line.strip()!r}") from None
        if name not in names or name in values or not accept(number):
            raise BenchError(f"{rejected} {noun} for {prefix}{name}: {line.strip()!r}")
        values[name] = number
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"no {noun} printed for {prefix}{', '.join(missing)}")
    return values


def run(script: str, figures, files=("run.log",)) -> int:
    """Print the (name, text) pairs that figures makes of the run's files, or say why it could not."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        lines = figures(*[(folder / name).read_text() for name in files])
    except (OSError, BenchError) as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    for name, text in lines:
        print(f"{name} = {text}")
    return 0
