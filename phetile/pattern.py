"""Placement patterns such as DABBAD/DBAABD: rows top first, D a dummy."""

import string
from dataclasses import dataclass
from fractions import Fraction

DUMMY = "D"


class PatternError(ValueError):
    def __init__(self, message, row=None, column=None):
        where = ""
        if row is not None:
            where = f"row {row + 1}" + (f", column {column + 1}" if column is not None else "")
            where += ": "
        super().__init__(where + message)
        self.row = row
        self.column = column


@dataclass(frozen=True)
class Pattern:
    rows: tuple

    @property
    def text(self):
        return "/".join(self.rows)

    @property
    def groups(self):
        return sorted({letter for row in self.rows for letter in row if letter != DUMMY})

    def units(self):
        for row_index, row in enumerate(self.rows):
            for column, letter in enumerate(row):
                yield row_index, column, letter

    def count(self, letter):
        return sum(row.count(letter) for row in self.rows)

    def centroid(self, letter):
        """Mean (column, row) of a group, in unit positions."""
        places = [(column, row) for row, column, found in self.units() if found == letter]
        if not places:
            raise PatternError(f"group {letter} has no units")
        return (Fraction(sum(p[0] for p in places), len(places)),
                Fraction(sum(p[1] for p in places), len(places)))

    def common_centroid(self):
        centres = {self.centroid(letter) for letter in self.groups}
        return len(centres) <= 1

    def mirrored(self):
        return Pattern(tuple(row[::-1] for row in self.rows))

    def mirror_map(self):
        """Letter map that the mirror about the vertical axis applies, or None."""
        return letter_map("".join(self.rows), "".join(self.mirrored().rows))


def letter_map(source, target):
    """One-to-one letter map that turns source into target, place by place, or None."""
    mapping = {}
    for letter, image in zip(source, target):
        if mapping.setdefault(letter, image) != image:
            return None
    if len(set(mapping.values())) != len(mapping):
        return None
    return mapping


def parse(text, groups=None, ratio=None):
    """Parse and check a pattern.

    groups lists the letters allowed besides D (default: every capital that appears),
    ratio maps each group to its share of units (default: equal shares).
    """
    if not isinstance(text, str) or not text:
        raise PatternError("empty pattern")
    rows = text.split("/")
    width = None
    for row_index, row in enumerate(rows):
        if not row:
            raise PatternError("empty row", row_index)
        for column, letter in enumerate(row):
            if letter.isspace():
                raise PatternError("space in pattern", row_index, column)
            if letter not in string.ascii_uppercase:
                raise PatternError(f"'{letter}' is not a capital letter", row_index, column)
            if groups is not None and letter != DUMMY and letter not in groups:
                raise PatternError(f"'{letter}' is not one of the groups {''.join(groups)}", row_index, column)
        if width is None:
            width = len(row)
        elif len(row) != width:
            raise PatternError(f"{len(row)} units where row 1 has {width}", row_index, min(len(row), width))
    pattern = Pattern(tuple(rows))
    letters = pattern.groups if groups is None else sorted(groups)
    if not pattern.groups:
        raise PatternError("no device group, only dummies")
    missing = [letter for letter in letters if pattern.count(letter) == 0]
    if missing:
        raise PatternError(f"group {''.join(missing)} has no units")
    shares = {letter: Fraction((ratio or {}).get(letter, 1)) for letter in letters}
    counts = {letter: pattern.count(letter) for letter in letters}
    first = letters[0]
    for letter in letters[1:]:
        if counts[letter] * shares[first] != counts[first] * shares[letter]:
            raise PatternError(
                f"group {letter} has {counts[letter]} units and group {first} has {counts[first]}, "
                f"against a ratio of {shares[letter]}:{shares[first]}")
    return pattern
