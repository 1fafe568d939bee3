import argparse
import json
import os
import sys
from pathlib import Path

from table import TABLE, TableError, read

DECK_VALUES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def kit_values(kit):
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit / DECK_VALUES
    try:
        return json.loads(path.read_text())["drc_rules"]
    except FileNotFoundError:
        raise TableError(f"{path}: the kit's rule values are missing (is '{kit}' installed under PDK_ROOT?)")
    except (json.JSONDecodeError, KeyError) as error:
        raise TableError(f"{path}: the kit's rule values cannot be read ({error})")


def table_rules(table):
    rules = read(table).get("kit")
    if not isinstance(rules, dict) or not rules:
        raise TableError(f"{table}: the rule table has no [kit.*] rules")
    for name, entry in rules.items():
        if not isinstance(entry, dict) or not isinstance(entry.get("rule"), str) \
                or not isinstance(entry.get("value"), (int, float)):
            raise TableError(f"{table}: kit.{name} needs a rule name and a numeric value")
    return rules


def differences(table=TABLE, kit="ihp-sg13g2"):
    """Rows of the table whose value is not the kit's, as messages."""
    kit_rules, found = kit_values(kit), []
    for name, entry in table_rules(table).items():
        key = entry["rule"].replace(".", "_")
        if key not in kit_rules:
            found.append(f"kit.{name}: {entry['rule']} is no rule of {kit}")
        elif abs(kit_rules[key] - entry["value"]) > 1e-9:
            found.append(f"kit.{name}: {entry['rule']} is {kit_rules[key]} in {kit}, the table has {entry['value']}")
    return found


def main():
    parser = argparse.ArgumentParser(description="Compare the rule table with the kit's DRC values.")
    parser.add_argument("--table", default=TABLE)
    parser.add_argument("--kit", default="ihp-sg13g2")
    args = parser.parse_args()
    try:
        found = differences(args.table, args.kit)
    except TableError as error:
        sys.exit(f"compare_kit: {error}")
    for line in found:
        print(line)
    print(f"{len(table_rules(args.table))} rules compared, {len(found)} differ")
    sys.exit(1 if found else 0)


if __name__ == "__main__":
    main()
