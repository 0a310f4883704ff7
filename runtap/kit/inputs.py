import math
import numbers
import os
import re
import sys
import tomllib
from pathlib import Path

# lower case only, because ngspice folds the case of a subcircuit's name and GDS keeps it, so two cells
# that differ in case alone would be one subcircuit
NAME = re.compile(r"[a-z][a-z0-9_]*")

# a line or span past 10 mm is taken for a slip of units; the filter's longest line, a delay section,
# is about 1.2 mm
LONGEST_UM = 10000.0


def number(label, value, unit, error):
    """a finite real number as a float; numpy's scalars are taken, a bool or a string is not"""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise error(f"{label} {value!r}{' ' + unit if unit else ''} is not a number")
    return float(value)


def whole(label, value, error, least=None):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or (least is not None and value < least):
        raise error(f"{label} {value!r} is not a whole number{'' if least is None else f' from {least} up'}")
    return int(value)


def count(label, text, error, least=None):
    """a whole number given on the command line in the digits 0 to 9; str.isdigit takes '²' and int takes '٣'"""
    if not isinstance(text, str) or not re.fullmatch(r"[0-9]+", text):
        raise error(f"{label} {text!r} is not a whole number")
    return whole(label, int(text), error, least)


def path(label, value, error):
    if not isinstance(value, (str, os.PathLike)):
        raise error(f"{label} {value!r} is not a path")
    # Path("") is the working folder, so an empty argument would quietly name it
    if os.fspath(value) == "":
        raise error(f"{label} is empty, not a path")
    return Path(value)


def toml(label, value, error):
    """a TOML file's tables; a missing or garbled file raises error"""
    source = path(label, value, error)
    try:
        return tomllib.loads(source.read_text())
    except OSError as reason:
        raise error(f"{label} {source}: {reason.strerror or reason}") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as reason:
        raise error(f"{label} {source} is not TOML: {first_line(reason)}") from None


def spec_row(label, path, name, unit, error):
    """the one [[spec]] row of that name in a TOML file, which must give its limits in that unit"""
    rows = toml(label, path, error).get("spec")
    found = [row for row in rows if isinstance(row, dict) and row.get("name") == name] \
        if isinstance(rows, list) else []
    if len(found) != 1:
        raise error(f"{label} {path} holds {len(found)} [[spec]] rows {name}, not one")
    if found[0].get("unit") != unit:
        raise error(f"{label} {path}: {name} is in {found[0].get('unit')!r}, not {unit}")
    return found[0]


def flag(label, value, error):
    if not isinstance(value, bool):
        raise error(f"{label} {value!r} must be True or False")
    return value


def name(label, value, error):
    if not isinstance(value, str) or not NAME.fullmatch(value):
        raise error(f"{label} {value!r} must be lower-case letters, digits and underscores, starting with a letter")
    return value


def first_line(error):
    text = str(error).strip()
    return text.splitlines()[0] if text else type(error).__name__


def one_line_errors(program):
    """an uncaught error of the project's own or of the file system ends the run with one line on stderr
    and status 1; any other keeps its traceback"""
    shown = sys.excepthook

    def hook(kind, error, trace):
        # a module run with -m defines its own errors in __main__
        if kind.__module__ == "__main__" or kind.__module__.startswith("runtap.") or issubclass(kind, OSError):
            print(f"{program}: {first_line(error)}", file=sys.stderr)
        else:
            shown(kind, error, trace)

    sys.excepthook = hook
