"""Corners of the specification, read from the locked limits file."""

import tomllib
from pathlib import Path


class CornerError(RuntimeError):
    pass


def read_corners(path):
    path = Path(path)
    if not path.exists():
        raise CornerError(f"{path}: no such limits file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None
    kit = data.get("kit")
    if kit != "ihp-sg13g2":
        raise CornerError(f"{path}: kit is {kit!r}; the characteriser serves ihp-sg13g2 only")
    corners = data.get("corner")
    if not corners:
        raise CornerError(f"{path}: no [[corner]] entry")
    result = []
    for entry in corners:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise CornerError(f"{path}: corner {entry.get('name', '?')} lacks {', '.join(missing)}")
        result.append({"name": entry["name"], "process": entry["process"],
                       "vdd": float(entry["vdd"]), "temp": float(entry["temp"])})
    return result
