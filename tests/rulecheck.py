import json
import re
from pathlib import Path

# table prefix -> kit json prefix
JSON_PREFIX = {
    "NW": "NW",
    "Act": "Act",
    "Gat": "Gat",
    "pSD": "pSD",
    "nSD": "nSD",
    "Cnt": "Cnt",
    "M1": "M1",
    "M2": "Mn",
    "V1": "V1",
    "V2": "Vn",
}

# rules that the kit json lacks; their values are checked against drc/docs/extra_rules.md
DOC_ONLY = {"M2.c1"}


def read_table(path):
    table = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split(None, 2)
        if len(fields) < 3:
            raise ValueError(f"{path}:{number}: expected NAME VALUE SECTION")
        name, value, section = fields
        if name in table:
            raise ValueError(f"{path}:{number}: rule {name} is given twice")
        table[name] = (float(value), section.strip())
    return table


def json_key(name):
    prefix, _, rest = name.partition(".")
    if prefix not in JSON_PREFIX or not rest:
        return None
    return JSON_PREFIX[prefix] + "_" + rest.replace(".", "_")


def read_doc_values(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        columns = [column.strip() for column in line.split("|")]
        columns = [column for column in columns if column]
        if len(columns) < 3:
            continue
        try:
            values[columns[0]] = float(columns[-1])
        except ValueError:
            pass
    return values


def mismatches(table_path, json_path, extra_rules_path):
    """Every difference between the rule table and the kit: an empty list means they agree."""
    table = read_table(table_path)
    kit = json.loads(Path(json_path).read_text())["drc_rules"]
    documented = read_doc_values(extra_rules_path)
    problems = []

    for name, (value, _) in table.items():
        key = json_key(name)
        if key is None:
            problems.append(f"{name}: not a rule of a layer that the table covers")
        elif key in kit:
            if float(kit[key]) != value:
                problems.append(f"{name}: table has {value}, kit json {key} has {kit[key]}")
        elif name in DOC_ONLY:
            if name not in documented:
                problems.append(f"{name}: missing from both the kit json and extra_rules.md")
            elif documented[name] != value:
                problems.append(f"{name}: table has {value}, extra_rules.md has {documented[name]}")
        else:
            problems.append(f"{name}: the kit json has no key {key}")

    # completeness
    covered = {json_key(name) for name in table}
    for key in kit:
        if key.split("_", 1)[0] in JSON_PREFIX.values() and key not in covered:
            problems.append(f"kit json rule {key} is missing from the table")
    return problems


def section_mismatches(table_path, main_rules_path):
    """Sections that disagree with the kit's own rule list, or within one layer."""
    table = read_table(table_path)
    kit_sections = {}
    for line in Path(main_rules_path).read_text().splitlines():
        columns = [column.strip() for column in line.split("|")]
        if len(columns) < 3:
            continue
        found = re.match(r"(\d+(?:\.\d+)+)\.\s", columns[2])
        if found:
            kit_sections[columns[1]] = found.group(1)

    problems = []
    by_prefix = {}
    for name, (_, section) in table.items():
        found = re.fullmatch(r"SG13G2 Layout Rules, (\d+(?:\.\d+)+) \S.*", section)
        if not found:
            problems.append(f"{name}: section '{section}' does not cite the layout rules")
            continue
        number = found.group(1)
        if name in kit_sections and kit_sections[name] != number:
            problems.append(f"{name}: section {number}, the kit lists it under {kit_sections[name]}")
        by_prefix.setdefault(name.split(".")[0], set()).add(section)
    for prefix, sections in by_prefix.items():
        if len(sections) != 1:
            problems.append(f"rules {prefix}.* cite several sections: {sorted(sections)}")
    return problems
