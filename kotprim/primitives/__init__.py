import math
import re
from fractions import Fraction

from .. import tech
from ..devices import LONGEST, WIDEST


def refuse(parameter: str, value, reason: str):
    raise ValueError(f"{parameter} = {value!r}: {reason}")


NAME = re.compile(r"[a-z][a-z0-9_]*\Z")


def cell_name(value):
    if not isinstance(value, str) or not NAME.match(value):
        refuse("name", value, "must be lower-case letters, digits and _, starting with a letter")


def length_nm(parameter: str, value, minimum: str | None = None) -> int:
    """A length in um, checked against the grid and, if named, a kit rule's minimum."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        refuse(parameter, value, "must be a length in um")
    if not math.isfinite(value):
        refuse(parameter, value, "must be a finite length in um")
    if not tech.on_grid(value):
        refuse(parameter, value, f"is off the {tech.um(tech.GRID)} um manufacturing grid")
    if minimum is not None:
        limit = tech.RULES[minimum]
        if tech.nm(value) < limit.value:
            refuse(parameter, value, f"is under the {limit.text} of {tech.um(limit.value)} um ({limit.name})")
    return tech.nm(value)


def mos_size(w, l):
    """Finger width and gate length of a MOS primitive, each within the kit's rules and its models' range."""
    if length_nm("w", w, "mos_width") > tech.nm(WIDEST):
        refuse("w", w, f"is over {WIDEST} um, the widest finger that kotprim draws")
    if length_nm("l", l, "poly_width") > tech.nm(LONGEST):
        refuse("l", l, f"is over {LONGEST} um, the longest gate that the kit's models bin")


def count(parameter: str, value, least: int, most: int, even: bool = False) -> int:
    if isinstance(value, bool) or not isinstance(value, int):
        refuse(parameter, value, "must be a whole number")
    if value < least or value > most:
        refuse(parameter, value, f"must lie from {least} to {most}")
    if even and value % 2:
        refuse(parameter, value, "must be even")
    return value


RATIO = re.compile(r"\s*\d+\s*(/\s*\d+\s*)?\Z")


def ratio(parameter: str, value) -> Fraction:
    """An integer, or a string 'p' or 'p/q' of whole numbers, greater than zero."""
    if isinstance(value, bool) or not isinstance(value, (int, str)) or (
            isinstance(value, str) and not RATIO.match(value)):
        refuse(parameter, value, "must be an integer or a string 'p/q' of two whole numbers")
    try:
        fraction = Fraction(value.replace(" ", "") if isinstance(value, str) else value)
    except ZeroDivisionError:
        refuse(parameter, value, "has a zero denominator")
    if fraction <= 0:
        refuse(parameter, value, "must be greater than zero")
    return fraction


def choice(parameter: str, value, allowed) -> str:
    if value not in allowed:
        refuse(parameter, value, f"is not one of {', '.join(sorted(allowed))}")
    return value
