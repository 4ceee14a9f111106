from fractions import Fraction

from .. import tech


def refuse(parameter: str, value, reason: str):
    raise ValueError(f"{parameter} = {value!r}: {reason}")


def length_nm(parameter: str, value, minimum: str | None = None) -> int:
    """A length in um, checked against the grid and, if named, a kit rule's minimum."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        refuse(parameter, value, "must be a length in um")
    if not tech.on_grid(value):
        refuse(parameter, value, f"is off the {tech.um(tech.GRID)} um manufacturing grid")
    if minimum is not None:
        limit = tech.RULES[minimum]
        if tech.nm(value) < limit.value:
            refuse(parameter, value, f"is under the {limit.text} of {tech.um(limit.value)} um ({limit.name})")
    return tech.nm(value)


def count(parameter: str, value, least: int, most: int, even: bool = False) -> int:
    if isinstance(value, bool) or not isinstance(value, int):
        refuse(parameter, value, "must be a whole number")
    if value < least or value > most:
        refuse(parameter, value, f"must lie from {least} to {most}")
    if even and value % 2:
        refuse(parameter, value, "must be even")
    return value


def ratio(parameter: str, value, most: int) -> Fraction:
    """An integer or 'p/q' string, both terms at most `most` once reduced."""
    if isinstance(value, bool):
        refuse(parameter, value, "must be an integer or a string 'p/q'")
    try:
        if isinstance(value, int):
            fraction = Fraction(value)
        elif isinstance(value, str):
            fraction = Fraction(value.strip())
        else:
            raise TypeError
    except (TypeError, ValueError, ZeroDivisionError):
        refuse(parameter, value, "must be an integer or a string 'p/q' of two positive integers")
    if fraction <= 0:
        refuse(parameter, value, "must be greater than zero")
    if fraction.numerator > most or fraction.denominator > most:
        refuse(parameter, value, f"needs more than {most} units on one side once reduced")
    return fraction


def choice(parameter: str, value, allowed) -> str:
    if value not in allowed:
        refuse(parameter, value, f"is not one of {', '.join(sorted(allowed))}")
    return value
