import datetime
import re
from pathlib import Path

import cells


class LibertyError(Exception):
    pass


def area(lef):
    try:
        text = Path(lef).read_text()
    except FileNotFoundError:
        raise LibertyError(f"{lef}: the LEF is missing")
    found = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text)
    if not found:
        raise LibertyError(f"{lef}: no SIZE")
    return round(float(found.group(1)) * float(found.group(2)), 6)


def number(value):
    return f"{value:.6g}"


def index(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table(kind, template, values, indent):
    pad = " " * indent
    rows = ", \\\n".join(f'{pad}    "' + ", ".join(number(value) for value in row) + '"' for row in values)
    return [f"{pad}{kind} ({template}) {{", f"{pad}  index_1 ({index(cells.SLEWS)});",
            f"{pad}  index_2 ({index(cells.LOADS)});", f"{pad}  values ( \\", rows + " \\", f"{pad}  );", f"{pad}}}"]


def check_finite(cell, what, values):
    for row in values:
        for value in row:
            if not value == value or value in (float("inf"), float("-inf")):
                raise LibertyError(f"{cell}: {what} holds {value}")


def library(corner, found, areas, run):
    """The text of one corner's Liberty file."""
    section, vdd, temp, name = cells.CORNERS[corner]
    condition = name.removeprefix("idle_spacer_")
    lines = [
        "/* Written by char/characterise.py from ngspice runs on the netlists of signoff extract.",
        f"   Corner {corner}: cornerMOShv {section}, VDD {vdd:g} V, {temp:g} C.",
        "   Delays are measured from 50 % of the input to 50 % of the output, and slews",
        "   between 20 % and 80 % of VDD. The driver is a straight rail-to-rail ramp lasting",
        "   slew / 0.6. Each entry of a cell with side inputs is that of its slowest side state,",
        "   and a state-holding cell is run through a fixed sequence that makes each arc from each side state.",
        "   Internal energy is the supply's less leakage, and less the load's charge times VDD on a rising output. */",
        f"library ({name}) {{",
        f'  comment : "{run}";',
        f'  date : "{datetime.date.today().isoformat()}";',
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1uA";',
        "  capacitive_load_unit (1, pf);",
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        "  nom_process : 1;",
        f"  nom_temperature : {temp:g};",
        f"  nom_voltage : {vdd:g};",
        f"  operating_conditions ({condition}) {{",
        "    process : 1;",
        f"    temperature : {temp:g};",
        f"    voltage : {vdd:g};",
        "  }",
        f"  default_operating_conditions : {condition};",
        f"  voltage_map (VDD, {vdd:g});",
        "  voltage_map (VSS, 0);",
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1;",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        f"  default_max_transition : {number(cells.SLEWS[-1])};",
        "  lu_table_template (delay_5x5) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({index(cells.SLEWS)});",
        f"    index_2 ({index(cells.LOADS)});",
        "  }",
        "  power_lut_template (energy_5x5) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({index(cells.SLEWS)});",
        f"    index_2 ({index(cells.LOADS)});",
        "  }",
    ]
    for cell, entry in found.items():
        lines += cell_group(cell, entry, areas[cell], corner)
    lines += ["}", ""]
    return "\n".join(lines)


def cell_group(cell, entry, cell_area, corner="tt"):
    description = cells.CELLS[cell]
    leakage = entry["leakage"]
    if not leakage:
        raise LibertyError(f"{cell}: no leakage was measured")
    mean = sum(leakage.values()) / len(leakage)
    lines = [f"  cell ({cell}) {{", f"    area : {number(cell_area)};",
             f"    cell_leakage_power : {number(mean * 1e12)};"]
    for when, watts in leakage.items():
        if when:
            lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {number(watts * 1e12)};", "    }"]
    lines += ["    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;", "    }",
              "    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "    }"]
    if "statetable" in entry:
        inputs, nodes, rows = entry["statetable"]
        lines += [f'    statetable ("{" ".join(inputs)}", "{" ".join(nodes)}") {{',
                  '      table : "' + ", \\\n               ".join(rows) + '";', "    }"]
    for pin in description["inputs"]:
        capacitance = entry["capacitance"][pin]
        lines += [f"    pin ({pin}) {{", "      direction : input;", "      related_power_pin : VDD;",
                  "      related_ground_pin : VSS;",
                  f"      capacitance : {number((capacitance['rise'] + capacitance['fall']) / 2)};",
                  f"      rise_capacitance : {number(capacitance['rise'])};",
                  f"      fall_capacitance : {number(capacitance['fall'])};",
                  f"      max_transition : {number(cells.SLEWS[-1])};", "    }"]
    function_key = "state_function" if "statetable" in entry else "function"
    for output, function in description["outputs"].items():
        lines += [f"    pin ({output}) {{", "      direction : output;", f'      {function_key} : "{function}";',
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
                  f"      max_capacitance : {number(cells.LOADS[-1])};"]
        for arc in [arc for arc in entry["arcs"] if arc["output"] == output]:
            tables = arc["tables"]
            edges = [edge for edge in ("rise", "fall") if edge in tables]
            name = f"{arc['pin']} to {output} {'/'.join(edges)}"
            if "statetable" in entry and not arc["condition"]:
                raise LibertyError(f"{cell} at {corner}: the arc {name} of a state-holding cell has no when")
            for edge in edges:
                for kind in ("delay", "slew", "energy"):
                    check_finite(cell, f"{arc['pin']} to {output} {edge} {kind}", tables[edge][kind])
            when = [f'        when : "{arc["condition"]}";'] if arc["condition"] else []
            lines += ["      timing () {", f'        related_pin : "{arc["pin"]}";',
                      f"        timing_sense : {arc['sense']};", "        timing_type : combinational;", *when]
            for edge in edges:
                lines += table(f"cell_{edge}", "delay_5x5", tables[edge]["delay"], 8)
                lines += table(f"{edge}_transition", "delay_5x5", tables[edge]["slew"], 8)
            lines += ["      }", "      internal_power () {", f'        related_pin : "{arc["pin"]}";']
            lines += when if "statetable" in entry else []
            for edge in edges:
                lines += table(f"{edge}_power", "energy_5x5", tables[edge]["energy"], 8)
            lines += ["      }"]
        lines += ["    }"]
    lines += ["  }"]
    return lines


# READING
class Group:
    def __init__(self, kind, names, parent=None):
        self.kind, self.names, self.parent = kind, names, parent
        self.attributes, self.groups = {}, []

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def find(self, kind, name):
        found = [group for group in self.groups if group.kind == kind and name in group.names]
        if len(found) != 1:
            raise LibertyError(f"{len(found)} groups {kind} ({name}) in {self.kind} ({', '.join(self.names)})")
        return found[0]

    def get(self, key, default=None):
        return self.attributes.get(key, default)

    def floats(self, key):
        value = self.attributes.get(key)
        if value is None:
            raise LibertyError(f"{self.kind} ({', '.join(self.names)}) has no {key}")
        try:
            return [float(word) for word in re.findall(r"[^\s,\"\\]+", value)]
        except ValueError:
            raise LibertyError(f"{self.kind} ({', '.join(self.names)}): {key} is not a list of numbers")

    def table(self):
        """index_1, index_2 and the values as rows."""
        first, second, values = self.floats("index_1"), self.floats("index_2"), self.floats("values")
        if len(values) != len(first) * len(second):
            raise LibertyError(f"{self.kind}: {len(values)} values for a {len(first)} by {len(second)} table")
        return first, second, [values[row * len(second):(row + 1) * len(second)] for row in range(len(first))]


TOKENS = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


def read(path):
    """The library group of a Liberty file."""
    try:
        text = Path(path).read_text()
    except (FileNotFoundError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: the Liberty cannot be read ({error})")
    words, position = [], 0
    while position < len(text):
        found = TOKENS.match(text, position)
        if not found or found.end() == position:
            if text[position:].strip():
                raise LibertyError(f"{path}: unreadable text at character {position}")
            break
        position = found.end()
        comment, quoted, mark, _, word = found.groups()
        if quoted is not None:
            words.append(("word", quoted[1:-1]))
        elif mark:
            words.append((mark, mark))
        elif word:
            words.append(("word", word))
    root, stack, at = None, [], 0
    try:
        while at < len(words):
            kind, value = words[at]
            if kind == "}":
                stack.pop()
                at += 1
                continue
            if kind != "word":
                raise LibertyError(f"{path}: unexpected '{value}'")
            if words[at + 1][0] == ":":
                end = next(index for index in range(at + 2, len(words)) if words[index][0] in (";", "}"))
                stack[-1].attributes[value] = " ".join(word for _, word in words[at + 2:end])
                at = end + (words[end][0] == ";")
            elif words[at + 1][0] == "(":
                end = next(index for index in range(at + 2, len(words)) if words[index][0] == ")")
                names = [word for mark, word in words[at + 2:end] if mark == "word"]
                if end + 1 < len(words) and words[end + 1][0] == "{":
                    group = Group(value, names, stack[-1] if stack else None)
                    if stack:
                        stack[-1].groups.append(group)
                    else:
                        root = group
                    stack.append(group)
                    at = end + 2
                else:
                    stack[-1].attributes[value] = ", ".join(names)
                    at = end + 1 + (end + 1 < len(words) and words[end + 1][0] == ";")
            else:
                raise LibertyError(f"{path}: '{value}' is followed by '{words[at + 1][1]}'")
    except (IndexError, StopIteration):
        raise LibertyError(f"{path}: the Liberty ends inside a statement or group")
    if root is None or stack:
        raise LibertyError(f"{path}: no complete library group")
    return root
