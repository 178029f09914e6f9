"""Typed values of records read from JSON and TOML files."""

from __future__ import annotations

import math
from typing import Any, Mapping, TypeVar

Value = TypeVar("Value")


def field(record: Mapping[str, Any], key: str, kind: type, where: str, error: type[ValueError]) -> Any:
    """One value of the given type; an integer passes as a float, and a float must be finite."""
    if key not in record:
        raise error(f"{where}: {key} is missing")
    value: Any = record[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise error(f"{where}: {key} must be {kind.__name__}, not {value!r}")
    if isinstance(value, float) and not math.isfinite(value):
        raise error(f"{where}: {key} is not finite")
    return value


def unordered(mapping: Mapping[tuple[str, str], Value], first: str, second: str) -> Value | None:
    """The entry of a pair of nets, in either order."""
    for pair in ((first, second), (second, first)):
        if pair in mapping:
            return mapping[pair]
    return None
