"""Checks shared by the parameter records of every primitive."""

import math
import re

from gamlay.kit import GRID, KIT


class RecordError(ValueError):
    def __init__(self, record, field, value, allowed):
        super().__init__(f"{record}.{field} = {value!r} is refused: allowed {allowed}")
        self.record = record
        self.field = field


def kit(record, value):
    if value != KIT:
        raise RecordError(record, "kit", value, f"only {KIT!r}")
    return value


def is_number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def number(record, field, value, low, high, unit="um", why=""):
    reason = f", {why}" if why else ""
    if not is_number(value):
        raise RecordError(record, field, value, f"a number from {low} to {high} {unit}{reason}")
    if not low <= value <= high:
        raise RecordError(record, field, value, f"{low} to {high} {unit}{reason}")
    return float(value)


def integer(record, field, value, low, high):
    if isinstance(value, bool) or not isinstance(value, int):
        raise RecordError(record, field, value, f"a whole number from {low} to {high}")
    if not low <= value <= high:
        raise RecordError(record, field, value, f"{low} to {high}")
    return value


def on_grid(record, field, value, step=GRID):
    if abs(value / step - round(value / step)) > 1e-6:
        raise RecordError(record, field, value, f"a multiple of {step} um")
    return value


def choice(record, field, value, allowed):
    if value not in allowed:
        raise RecordError(record, field, value, "one of " + ", ".join(repr(a) for a in allowed))
    return value


def flag(record, field, value):
    if not isinstance(value, bool):
        raise RecordError(record, field, value, "True or False")
    return value


def name(record, field, value):
    if not isinstance(value, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", value):
        raise RecordError(record, field, value, "a net name of letters, digits and _, starting with a letter")
    return value
