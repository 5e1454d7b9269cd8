"""Holds CACE's datasheet of the LNA to the specification: one parameter for each row that a bench measures."""

import sys
from pathlib import Path

import yaml

from gamlay.characterise import BENCHES, LIMITS, MISMATCH, ROOT, CharacteriseError, spec_rows

DATASHEET = ROOT / "cace" / "lna.yaml"
CORNERS = ["typical", "slow_hot", "fast_cold"]


def read_datasheet(path=DATASHEET):
    """The parameters of a CACE datasheet by name; a file that is no YAML mapping of parameters fails."""
    try:
        sheet = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as error:
        raise CharacteriseError(f"{path}: {error}") from None
    if not isinstance(sheet, dict) or not isinstance(sheet.get("parameters"), dict):
        raise CharacteriseError(f"{path} holds no mapping of parameters")
    for name, parameter in sheet["parameters"].items():
        if not isinstance(parameter, dict):
            raise CharacteriseError(f"{path}: parameter {name} is not a mapping")
    return sheet["parameters"]


def expected_limit(row):
    """(CACE's key, value, fails) of a row's one limit."""
    bounds = [(key, row[name]) for name, key in (("min", "minimum"), ("max", "maximum")) if name in row]
    if len(bounds) != 1:
        raise CharacteriseError(f"row {row['name']} has {len(bounds)} limits, and a CACE parameter takes one")
    return (*bounds[0], not row.get("stretch", False))


def parameter_differences(row, parameter):
    """What in the parameter differs from the row, in words; an empty list where they agree."""
    found = []
    bench, _, figure = row["figure"].partition(".")
    named = "ic1_spread" if row.get("statistic") == "sigma/mean" else figure
    tool = (parameter.get("tool") or {}).get("ngspice") or {}
    conditions = parameter.get("conditions") or {}

    if parameter.get("unit", "") != row.get("unit", ""):
        found.append(f"unit {parameter.get('unit', '')!r}, the row's is {row.get('unit', '')!r}")
    spec = parameter.get("spec") or {}
    if list(spec) != [named]:
        found.append(f"spec of {sorted(spec)}, the row's figure is {named}")
    else:
        key, value, fails = expected_limit(row)
        entries = spec[named] or {}
        if list(entries) != [key]:
            found.append(f"limits {sorted(entries)}, the row has {key}")
        elif entries[key].get("value") != value:
            found.append(f"{key} {entries[key].get('value')!r}, the row's is {value!r}")
        elif entries[key].get("fail", True) != fails:
            found.append(f"fail {entries[key].get('fail', True)!r}, the row is {'binding' if fails else 'stretch'}")

    if tool.get("template") != f"{bench}_tb.sch":
        found.append(f"template {tool.get('template')!r}, the row's bench is {bench}")
    if tool.get("variables") != [figure]:
        found.append(f"variables {tool.get('variables')!r}, the row reads {figure}")
    if (conditions.get("row") or {}).get("enumerate") != [row["name"]]:
        found.append(f"condition row {conditions.get('row')!r}, expected the row's own name")

    corners = (conditions.get("corner") or {}).get("enumerate")
    if "samples" in row:
        samples = (conditions.get("iterations") or {}).get("enumerate")
        if corners != [MISMATCH] or tool.get("collate") != "iterations":
            found.append(f"a mismatch row must run at {MISMATCH} and collate its iterations")
        if samples != list(range(1, row["samples"] + 1)):
            found.append(f"iterations {samples!r}, the row takes samples 1 to {row['samples']}")
    elif corners != CORNERS:
        found.append(f"corners {corners!r}, the specification's are {CORNERS}")
    return found


def differences(datasheet=DATASHEET, limits=LIMITS):
    """Every disagreement between the CACE datasheet and the rows that BENCHES measure, in words."""
    parameters = read_datasheet(datasheet)
    rows = {row["name"]: row for row in spec_rows(limits)}
    found = [f"row {name} has no parameter" for name in rows if name not in parameters]
    found += [f"parameter {name} is no row of {Path(limits).name} that {', '.join(BENCHES)} measure"
              for name in parameters if name not in rows]
    for name in rows:
        if name in parameters:
            found += [f"parameter {name}: {words}" for words in parameter_differences(rows[name], parameters[name])]
    return found


def main():
    try:
        found = differences()
    except CharacteriseError as error:
        print(f"gamlay.characterise.parameters: {error}", file=sys.stderr)
        return 1
    for words in found:
        print(words)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
