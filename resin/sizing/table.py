"""A table of the sizing report, with the command and corner that made it."""

from __future__ import annotations

from dataclasses import dataclass, field


@dataclass
class Table:
    title: str
    command: str
    corners: str
    header: list
    rows: list
    notes: list = field(default_factory=list)

    def __post_init__(self):
        for row in self.rows:
            if len(row) != len(self.header):
                raise ValueError(f"table {self.title!r}: row {row!r} has {len(row)} cells "
                                 f"for {len(self.header)} columns")

    def rst(self) -> str:
        lines = [self.title, "-" * len(self.title), "",
                 f"Made by ``{self.command}`` at {self.corners}.", "",
                 ".. list-table::", "   :header-rows: 1", ""]
        for row in [self.header] + self.rows:
            lines.append(f"   * - {row[0]}")
            lines += [f"     - {cell}" for cell in row[1:]]
        lines.append("")
        for note in self.notes:
            lines += [note, ""]
        return "\n".join(lines)
