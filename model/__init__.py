"""Edge-by-edge model of the quadclock loop, one module a block."""

import math


class ParameterError(ValueError):
    """A loop parameter is missing, not a number, or inconsistent with the others."""


def finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ParameterError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ParameterError(f"{name} must be finite, got {value!r}")
    return number


def positive(value, name):
    number = finite(value, name)
    if number <= 0:
        raise ParameterError(f"{name} must be positive, got {value!r}")
    return number


def table(values, name, minimum=1):
    """A list of finite numbers, at least minimum long."""
    if values is None:
        raise ParameterError(f"{name} is missing")
    try:
        numbers = [finite(value, name) for value in values]
    except TypeError:
        raise ParameterError(f"{name} must be a list of numbers, got {values!r}") from None
    if len(numbers) < minimum:
        raise ParameterError(f"{name} needs at least {minimum} values, got {len(numbers)}")
    return numbers


def increasing(values, name, minimum=2):
    numbers = table(values, name, minimum)
    if any(later <= earlier for earlier, later in zip(numbers, numbers[1:])):
        raise ParameterError(f"{name} must be strictly increasing, got {numbers}")
    return numbers
