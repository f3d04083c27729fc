"""Units and placed components of a DEF, for the block's own checks."""

import re

UNITS = re.compile(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", re.MULTILINE)
COMPONENTS = re.compile(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END\s+COMPONENTS", re.MULTILINE | re.DOTALL)
COMPONENT = re.compile(r"-\s+(\S+)\s+(\S+)(.*?);", re.DOTALL)
PLACED = re.compile(r"\+\s+(PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)")


def database_units(text, error):
    """DEF database units a micron; error is the exception class raised when the line is missing."""
    units = UNITS.search(text)
    if not units:
        raise error("no UNITS DISTANCE MICRONS line")
    return float(units.group(1))


def placed_components(text, error):
    """Every component as name, master, x, y (database units) and orientation; all must be placed."""
    block = COMPONENTS.search(text)
    if not block:
        raise error("no COMPONENTS section")
    instances = []
    for match in COMPONENT.finditer(block.group(2)):
        name, master, rest = match.groups()
        placed = PLACED.search(rest)
        if not placed:
            raise error(f"component {name} is not placed")
        instances.append({"name": name, "master": master, "x": int(placed.group(2)),
                          "y": int(placed.group(3)), "orient": placed.group(4)})
    if len(instances) != int(block.group(1)):
        raise error(f"COMPONENTS says {block.group(1)} but {len(instances)} were read")
    return instances
