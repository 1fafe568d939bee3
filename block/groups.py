import re
from dataclasses import dataclass, field
from pathlib import Path

GROUP_ORDER = ("copy_a", "joins", "copy_b")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class GroupError(Exception):
    pass


@dataclass
class Groups:
    rows: list = field(default_factory=list)  # (group, [instance, ...]), bottom row first
    pairs: list = field(default_factory=list)  # (instance, instance)

    def members(self):
        found = {group: [] for group in GROUP_ORDER}
        for group, instances in self.rows:
            found[group] += instances
        return found

    def instances(self):
        return [instance for _, instances in self.rows for instance in instances]


def read_groups(path):
    """The row groups and rail pairs of a block. The flow's Tcl reader keeps the same rules."""
    path = Path(path)
    if not path.is_file():
        raise GroupError(f"{path}: the group list is missing")
    groups = Groups()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path} line {number}"
        if bad := [word for word in words if not NAME.fullmatch(word)]:
            raise GroupError(f"{where}: '{bad[0]}' is no instance or group name")
        if words[0] == "row":
            if len(words) < 3 or words[1] not in GROUP_ORDER:
                raise GroupError(f"{where}: a row is 'row GROUP INSTANCE ...' with GROUP one of {' '.join(GROUP_ORDER)}")
            groups.rows.append((words[1], words[2:]))
        elif words[0] == "pair":
            if len(words) != 3 or words[1] == words[2]:
                raise GroupError(f"{where}: a pair is 'pair INSTANCE INSTANCE' with two different instances")
            groups.pairs.append((words[1], words[2]))
        else:
            raise GroupError(f"{where}: expected 'row GROUP INSTANCE ...' or 'pair INSTANCE INSTANCE'")

    seen = []
    for group, _ in groups.rows:
        if not seen or seen[-1] != group:
            seen.append(group)
    if tuple(seen) != GROUP_ORDER:
        raise GroupError(f"{path}: the rows must hold the groups bottom up as {', '.join(GROUP_ORDER)}, "
                         f"each in consecutive rows, not {', '.join(seen)}")

    placed = set()
    for instance in groups.instances():
        if instance in placed:
            raise GroupError(f"{path}: {instance} is listed in two rows")
        placed.add(instance)
    paired = set()
    for pair in groups.pairs:
        for instance in pair:
            if instance not in placed:
                raise GroupError(f"{path}: {instance} of pair {pair[0]} and {pair[1]} is in no row")
            if instance in paired:
                raise GroupError(f"{path}: {instance} is in two pairs")
            paired.add(instance)
    return groups


def check_groups(groups, path, instances):
    """Every listed instance is in the netlist, and every instance of the netlist is listed."""
    listed = groups.instances()
    for instance in listed:
        if instance not in instances:
            raise GroupError(f"{path}: {instance} is not an instance of the netlist")
    for instance in instances:
        if instance not in listed:
            raise GroupError(f"{path}: instance {instance} of the netlist is in no row")


def netlist_instances(path):
    """{instance: cell} of a structural Verilog netlist with one module."""
    text = Path(path).read_text()
    found = re.findall(r"^\s*([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\(", text, re.M)
    return {instance: cell for cell, instance in found if cell != "module"}
