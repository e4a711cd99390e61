# ==============================================================================
#  records.py    Committed TOML records, read and written
# ==============================================================================

import math
import os
import tomllib


def read_toml(path, what):
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no {what}")
    with open(path, "rb") as handle:
        try:
            return tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise ValueError(f"{path}: the {what} cannot be read ({error})")


def number(value):
    """Six significant digits, always a TOML float."""
    text = f"{float(value):.6g}"
    if text in ("-0", "0"):
        return "0.0"
    if "e" not in text and "." not in text:
        text += ".0"
    return text


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise ValueError(f"record value {value!r} is not a finite number")
        return number(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(v) for v in value) + "]"
    raise ValueError(f"record value {value!r} has no TOML form here")


def table(name, values):
    lines = [f"[{name}]"]
    width = max(len(key) for key in values)
    for key, value in values.items():
        lines.append(f"{key.ljust(width)} = {toml_value(value)}")
    return lines
