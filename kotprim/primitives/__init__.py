import math
import re
from fractions import Fraction

from .. import tech
from ..devices import LONGEST, WIDEST


def refuse(parameter: str, value, reason: str):
    raise ValueError(f"{parameter} = {value!r}: {reason}")


NAME = re.compile(r"[a-z][a-z0-9_]*\Z")
LONGEST_NAME = 64                      # characters, well inside a file name of 255 with its suffix
KIT_PREFIX = "sky130_fd_pr__"          # the kit's own device names, which a cell must not take


def cell_name(value):
    if not isinstance(value, str) or not NAME.match(value):
        refuse("name", value, "must be lower-case letters, digits and _, starting with a letter")
    if len(value) > LONGEST_NAME:
        refuse("name", value, f"is {len(value)} characters long, over the {LONGEST_NAME} that a cell name may have")
    if value.startswith(KIT_PREFIX):
        refuse("name", value, f"starts with {KIT_PREFIX!r}, the prefix of the kit's own devices, whose subcircuits "
                              f"it would clash with")


def length_nm(parameter: str, value, most: float, beyond: str, minimum: str | None = None) -> int:
    """A length in um, checked against its ceiling `most`, the grid and, if named, a kit rule's minimum.

    `beyond` is the refusal of a length over the ceiling.
    """
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        refuse(parameter, value, "must be a length in um")
    if not math.isfinite(value):
        refuse(parameter, value, "must be a finite length in um")

    # Both bounds come before the conversion to nm, which overflows on a huge length.
    if value > most:
        refuse(parameter, value, beyond)
    if value <= 0:
        refuse(parameter, value, "must be a length greater than zero")
    if not tech.on_grid(value):
        refuse(parameter, value, f"is off the {tech.um(tech.GRID)} um manufacturing grid")
    if minimum is not None:
        limit = tech.RULES[minimum]
        if tech.nm(value) < limit.value:
            refuse(parameter, value, f"is under the {limit.text} of {tech.um(limit.value)} um ({limit.name})")
    return tech.nm(value)


def mos_size(w, l):
    """Finger width and gate length of a MOS primitive, each within the kit's rules and its models' range."""
    length_nm("w", w, WIDEST, f"is over {WIDEST} um, the widest finger that kotprim draws", "mos_width")
    length_nm("l", l, LONGEST, f"is over {LONGEST} um, the longest gate that the kit's models bin", "poly_width")


def count(parameter: str, value, least: int, most: int, even: bool = False) -> int:
    if isinstance(value, bool) or not isinstance(value, int):
        refuse(parameter, value, "must be a whole number")
    if value < least or value > most:
        refuse(parameter, value, f"must lie from {least} to {most}")
    if even and value % 2:
        refuse(parameter, value, "must be even")
    return value


RATIO = re.compile(r"\s*\d+\s*(/\s*\d+\s*)?\Z")


def ratio(parameter: str, value, most: int) -> Fraction:
    """An integer, or a string 'p' or 'p/q' of whole numbers, greater than zero, with p and q at most `most`
    once reduced."""
    if isinstance(value, bool) or not isinstance(value, (int, str)) or (
            isinstance(value, str) and not RATIO.match(value)):
        refuse(parameter, value, "must be an integer or a string 'p/q' of two whole numbers")
    try:
        fraction = Fraction(value.replace(" ", "") if isinstance(value, str) else value)
    except ZeroDivisionError:
        refuse(parameter, value, "has a zero denominator")
    except ValueError:
        refuse(parameter, value, f"has more digits than any ratio of whole numbers up to {most}")
    if fraction <= 0:
        refuse(parameter, value, "must be greater than zero")
    if max(fraction.numerator, fraction.denominator) > most:
        refuse(parameter, value, f"is {fraction.numerator}/{fraction.denominator} once reduced, and p and q must "
                                 f"each be at most {most}")
    return fraction


def choice(parameter: str, value, allowed) -> str:
    if not isinstance(value, str) or value not in allowed:
        refuse(parameter, value, f"is not one of {', '.join(sorted(allowed))}")
    return value
