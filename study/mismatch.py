#!/usr/bin/env python3
"""Mismatch of the kit's low-voltage MOS models, and its sigma for each device size of a cell."""

import argparse
import json
import math
import os
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parent.parent
CELL_CDL = REPOSITORY / "cells" / "jetsam_pufdff_1" / "jetsam_pufdff_1.cdl"
CORNER_FILE = "cornerMOSlv.lib"
SECTION = "mos_tt_mismatch"
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
MEANINGS = {
    "delvto": "threshold voltage shift, V",
    "factuo": "zero-field mobility factor, share",
    "w": "width, m",
    "l": "length, m",
}
NOMINALS = {"delvto": "0", "factuo": "1"}

SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt]?)", re.IGNORECASE)
PAIR = re.compile(r"(\w+)\s*=\s*('[^']*'|[^\s']+)")
STATISTICAL = re.compile(r"\b(?:a?gauss|a?unif|limit)\s*\(", re.IGNORECASE)

# the kit's form: agauss(nominal, spread, (mm_ok != 1 ? 0 : 1)), spread either a
# parameter or a parameter over sqrt(m*l*w*1e12), which is the area in um2
AGAUSS = re.compile(r"agauss\(\s*(?P<nominal>[\w.]+)\s*,\s*(?P<spread>[^,]+?)\s*,"
                    r"\s*\(\s*mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*1\s*\)\s*\)", re.IGNORECASE)
FIXED = re.compile(r"(?P<name>[a-z_]\w*)", re.IGNORECASE)
SCALED = re.compile(r"(?P<name>[a-z_]\w*)\s*/\s*sqrt\(\s*m\s*\*\s*l\s*\*\s*w\s*\*\s*1e12\s*\)",
                    re.IGNORECASE)


class MismatchError(RuntimeError):
    pass


def spice_number(text, where):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise MismatchError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SCALES[match.group(2).lower()]


def cards(path):
    """Cards of a SPICE file with continuation lines joined, as (where, text)."""
    found = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not found:
                raise MismatchError(f"{path}:{number}: continuation line with no card before it")
            where, previous = found[-1]
            found[-1] = (where, previous + " " + text[1:].strip())
        else:
            found.append((f"{path}:{number}", text))
    return found


def parameters(text):
    return {name.lower(): value.strip("'") for name, value in PAIR.findall(text)}


@dataclass
class Subcircuit:
    name: str
    where: str
    defaults: dict
    instances: list


@dataclass
class Spread:
    device: str
    parameter: str
    nominal: str
    coefficient: str
    written: str
    value: float
    scaled: bool
    where: str

    def sigma(self, width, length, multiplier):
        if not self.scaled:
            return self.value
        return self.value / math.sqrt(multiplier * length * width * 1e12)


class Models:
    def __init__(self):
        self.files = []
        self.parameters = {}
        self.subcircuits = {}

    def read(self, path, section=None):
        path = Path(path)
        if path.is_dir():
            path = path / CORNER_FILE
        if not path.is_file():
            raise MismatchError(f"no model file at {path}")
        found = cards(path)
        defines = any(text.split()[0].lower() == ".lib" and len(text.split()) == 2 for _, text in found)
        if section is None and defines:
            section = SECTION
        if section is not None:
            found = self.section(path, found, section)
        self.files.append(f"{path} [{section}]" if section else str(path))
        self.take(path, found)

    def section(self, path, found, section):
        inside, body = False, []
        for where, text in found:
            words = text.split()
            keyword = words[0].lower()
            if keyword == ".lib" and len(words) == 2 and words[1].lower() == section:
                inside = True
            elif keyword == ".endl" and inside:
                return body
            elif inside:
                body.append((where, text))
        if inside:
            raise MismatchError(f"{path}: section {section} has no .endl")
        raise MismatchError(f"{path} has no section {section}")

    def take(self, path, found):
        current = None
        for where, text in found:
            words = text.split()
            keyword = words[0].lower()
            if keyword in (".subckt", ".include", ".inc") and len(words) < 2:
                raise MismatchError(f"{where}: {words[0]} without a name")
            if keyword == ".subckt":
                if current is not None:
                    raise MismatchError(f"{where}: .subckt inside {current.name}")
                name = words[1].lower()
                if name in self.subcircuits:
                    raise MismatchError(f"{where}: {name} is defined twice in the model files")
                current = Subcircuit(name, where, parameters(text), [])
            elif keyword == ".ends":
                if current is None:
                    raise MismatchError(f"{where}: .ends without .subckt")
                self.subcircuits[current.name] = current
                current = None
            elif current is not None:
                # an include inside a subcircuit brings in model cards only, so it is not followed
                if keyword[0] in "nm":
                    current.instances.append((where, parameters(text)))
            elif keyword == ".param":
                for name, value in parameters(text[len(words[0]):]).items():
                    self.parameters[name] = (value, where)
            elif keyword in (".include", ".inc"):
                self.read(path.parent / words[1].strip("'\""))
            elif keyword == ".lib" and len(words) == 3:
                self.read(path.parent / words[1].strip("'\""), words[2].lower())
        if current is not None:
            raise MismatchError(f"{path}: {current.name} has no .ends")

    def coefficient(self, name, where):
        if name.lower() not in self.parameters:
            raise MismatchError(f"{where}: {name} is not set by any .param of the model files")
        written, defined = self.parameters[name.lower()]
        value = spice_number(written, f"{defined}: {name}")
        if value <= 0:
            raise MismatchError(f"{defined}: {name} = {written} is not positive")
        return written, value, defined

    def spreads(self, device):
        """Mismatch of one device as {instance parameter: Spread}, the same in every branch of its subcircuit."""
        if device not in self.subcircuits:
            raise MismatchError(f"no subcircuit {device} in the model files")
        subcircuit = self.subcircuits[device]
        if not subcircuit.instances:
            raise MismatchError(f"{subcircuit.where}: {device} holds no device card")
        forms = []
        for where, instance in subcircuit.instances:
            form = {}
            for name, value in instance.items():
                if not STATISTICAL.search(value):
                    continue
                match = AGAUSS.fullmatch(value.strip())
                spread = match and (SCALED.fullmatch(match["spread"]) or FIXED.fullmatch(match["spread"]))
                if not spread:
                    raise MismatchError(f"{where}: {name}={value} is not in the form the reader knows")
                form[name] = (match["nominal"], spread["name"], spread.re is SCALED)
            forms.append((where, form))
        first_where, first = forms[0]
        for where, form in forms[1:]:
            if form != first:
                raise MismatchError(f"{where}: mismatch of {device} differs from that at {first_where}")
        for name, nominal in NOMINALS.items():
            if name not in first:
                raise MismatchError(f"{first_where}: {device} has no mismatch on {name}")
            if first[name][0] != nominal:
                raise MismatchError(f"{first_where}: {device} {name} varies about {first[name][0]}, not {nominal}")
        result = {}
        for name, (nominal, coefficient, scaled) in first.items():
            written, value, defined = self.coefficient(coefficient, first_where)
            result[name] = Spread(device, name, nominal, coefficient, written, value, scaled, defined)
        return result

    def switch(self, device):
        defaults = self.subcircuits[device].defaults
        if "mm_ok" not in defaults:
            raise MismatchError(f"{self.subcircuits[device].where}: {device} has no default for mm_ok")
        return spice_number(defaults["mm_ok"], f"{self.subcircuits[device].where}: mm_ok")


def read_models(sources):
    models = Models()
    for source in sources:
        models.read(source)
    return models


@dataclass(frozen=True, order=True)
class Size:
    device: str
    width: float
    length: float
    multiplier: float


def read_cdl(path):
    """Device sizes of a CDL netlist with their counts, and the mm_ok each card sets."""
    sizes, switches = Counter(), {}
    for where, text in cards(path):
        if text[0].lower() not in "mx":
            continue
        words = text.split()
        positional = [word for word in words if "=" not in word]
        if len(positional) < 3:
            raise MismatchError(f"{where}: device card without nodes and model")
        given = parameters(text)
        for name in ("w", "l"):
            if name not in given:
                raise MismatchError(f"{where}: {words[0]} has no {name}")
        # rounded to 1 pm so that 0.25u and 250n are one size
        size = Size(positional[-1].lower(),
                    round(spice_number(given["w"], f"{where}: w"), 12),
                    round(spice_number(given["l"], f"{where}: l"), 12),
                    spice_number(given.get("m", "1"), f"{where}: m"))
        if size.width <= 0 or size.length <= 0 or size.multiplier <= 0:
            raise MismatchError(f"{where}: {words[0]} has a size that is not positive")
        sizes[size] += 1
        if "mm_ok" in given:
            switches[words[0]] = (size.device, spice_number(given["mm_ok"], f"{where}: mm_ok"), where)
    if not sizes:
        raise MismatchError(f"{path} holds no device")
    return sizes, switches


def report(models, cdl):
    sizes, switches = read_cdl(cdl)
    devices = list(DEVICES) + sorted({size.device for size in sizes} - set(DEVICES))
    spreads = {device: models.spreads(device) for device in devices}
    defaults = {device: models.switch(device) for device in devices}
    for device in {size.device for size in sizes}:
        if defaults[device] != 1:
            raise MismatchError(f"{device} defaults to mm_ok={defaults[device]:g}, so its mismatch is off")
    for name, (device, value, where) in switches.items():
        if value != 1:
            raise MismatchError(f"{where}: {name} sets mm_ok={value:g}; only mm_ok=1 is covered")
    rows = []
    for size in sorted(sizes):
        delvto = spreads[size.device]["delvto"].sigma(size.width, size.length, size.multiplier)
        factuo = spreads[size.device]["factuo"].sigma(size.width, size.length, size.multiplier)
        rows.append({"device": size.device, "w_um": size.width * 1e6, "l_um": size.length * 1e6,
                     "m": size.multiplier, "count": sizes[size],
                     "delvto_sigma_mV": delvto * 1e3, "factuo_sigma_share": factuo})
    parameters = [{"device": spread.device, "parameter": name, "meaning": MEANINGS.get(name, ""),
                   "nominal": spread.nominal, "coefficient": spread.coefficient, "written": spread.written,
                   "value": spread.value, "scales_with_area": spread.scaled, "where": spread.where}
                  for device in devices for name, spread in spreads[device].items()]
    return {"models": models.files, "cdl": str(cdl), "mm_ok": defaults,
            "parameters": parameters, "sizes": rows}


def table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows)


def text(result):
    lines = ["models read"] + [f"  {name}" for name in result["models"]]
    lines += [f"cdl  {result['cdl']}", "", "mismatch parameters"]
    rows = [("device", "parameter", "meaning", "coefficient", "spread as written", "1/sqrt(W L)")]
    for entry in result["parameters"]:
        written = entry["coefficient"] + ("/sqrt(m*l*w*1e12)" if entry["scales_with_area"] else "")
        rows.append((entry["device"], entry["parameter"], entry["meaning"],
                     f"{entry['coefficient']} = {entry['written']}", written,
                     "yes" if entry["scales_with_area"] else "no, fixed"))
    lines.append(table(rows))
    lines.append("switch  " + ", ".join(f"mm_ok={value:g} by default in {device}"
                                         for device, value in result["mm_ok"].items()))
    lines += ["", "sigma per device size, W and L in um"]
    rows = [("device", "W", "L", "m", "count", "delvto mV", "factuo %")]
    for row in result["sizes"]:
        rows.append((row["device"], f"{row['w_um']:.3f}", f"{row['l_um']:.3f}", f"{row['m']:g}",
                     str(row["count"]), f"{row['delvto_sigma_mV']:.2f}", f"{row['factuo_sigma_share'] * 100:.3f}"))
    lines.append(table(rows))
    return "\n".join(lines)


def default_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MismatchError("PDK_ROOT is not set, so the kit's model files cannot be found")
    return [Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / CORNER_FILE]


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--models", nargs="+", help=f"model files or folders, default the kit's {CORNER_FILE}")
    parser.add_argument("--cdl", default=CELL_CDL, type=Path)
    parser.add_argument("--json", action="store_true")
    args = parser.parse_args(arguments)
    try:
        result = report(read_models(args.models or default_models()), args.cdl)
    except (MismatchError, OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    print(json.dumps(result, indent=2) if args.json else text(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
