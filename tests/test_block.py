import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

import write_gds
import write_spice as block_spice
from groups import GROUP_ORDER, GroupError, check_groups, netlist_instances, read_groups
from lefs import read_macro
from table import read as read_table

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build/block"
NETLIST = ROOT / "block/adder4.v"
GROUPS = ROOT / "block/adder4_groups.txt"
TECH_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
TABLE = read_table()
COPY = TABLE["hardening"]["copy_spacing"]["value"]
DRAIN = TABLE["hardening"]["drain_spacing"]["value"]
VIA = TABLE["kit"]["via1_size"]["value"]
ACTIV = tuple(TABLE["layers"]["Activ"])


def built(name):
    path = BUILT / name
    if not path.is_file():
        pytest.fail(f"{path} is missing; make block builds it")
    return path


# TRACKS
def tech_layers(text):
    """{routing layer: (direction, pitch, offset)} of a technology LEF, in um."""
    layers = {}
    for name, body in re.findall(r"^LAYER\s+(\S+)\s*\n(.*?)^END\s+\1", text, re.M | re.S):
        if re.search(r"^\s*TYPE\s+ROUTING\s*;", body, re.M):
            direction = re.search(r"^\s*DIRECTION\s+(\w+)\s*;", body, re.M)
            pitch = re.search(r"^\s*PITCH\s+([\d.]+)\s*;", body, re.M)
            offset = re.search(r"^\s*OFFSET\s+([\d.]+)\s*;", body, re.M)
            if not direction or not pitch:
                raise AssertionError(f"routing layer {name} has no DIRECTION or PITCH")
            layers[name] = (direction[1], float(pitch[1]), float(offset[1]) if offset else 0.0)
    if not layers:
        raise AssertionError("the technology LEF has no routing layer")
    return layers


def def_tracks(text):
    """DEF units, die origin and {(layer, axis): (start, count, step)} in DEF units."""
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    die = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \)", text, re.M)
    if not units or not die:
        raise AssertionError("the DEF has no UNITS or DIEAREA")
    tracks = {}
    for axis, start, count, step, layers in re.findall(r"^TRACKS ([XY]) (-?\d+) DO (\d+) STEP (\d+) LAYER ([^;]+);", text, re.M):
        for layer in layers.split():
            tracks[(layer, axis)] = (int(start), int(count), int(step))
    return int(units[1]), (int(die[1]), int(die[2])), tracks


def track_faults(layers, units, origin, tracks):
    faults = []
    for name, (_, pitch, offset) in layers.items():
        for axis, corner in zip("XY", origin):
            if (name, axis) not in tracks:
                faults.append(f"{name} has no {axis} tracks")
                continue
            start, count, step = tracks[(name, axis)]
            if step != round(pitch * units):
                faults.append(f"{name} {axis} tracks step {step / units:g} um, the technology LEF's pitch is {pitch:g} um")
            elif (start - corner - round(offset * units)) % step:
                faults.append(f"{name} {axis} tracks start at {start / units:g} um, off the grid of offset {offset:g} um")
            if count < 1:
                faults.append(f"{name} {axis} has no track")
    return faults


def test_routed_tracks_follow_the_technology_lef():
    layers = tech_layers(TECH_LEF.read_text())
    assert layers["Metal1"] == ("HORIZONTAL", 0.42, 0.0)
    assert layers["Metal2"] == ("VERTICAL", 0.48, 0.0)
    assert track_faults(layers, *def_tracks(built("adder4.def").read_text())) == []


def test_tracks_with_the_platform_pitch_are_found():
    layers = {"Metal2": ("VERTICAL", 0.48, 0.0)}
    good = {("Metal2", "X"): (480, 100, 480), ("Metal2", "Y"): (480, 100, 480)}
    assert track_faults(layers, 1000, (0, 0), good) == []
    platform = dict(good) | {("Metal2", "X"): (420, 100, 420)}
    assert track_faults(layers, 1000, (0, 0), platform) == ["Metal2 X tracks step 0.42 um, the technology LEF's pitch is 0.48 um"]
    shifted = dict(good) | {("Metal2", "X"): (720, 100, 480)}
    assert track_faults(layers, 1000, (0, 0), shifted) == ["Metal2 X tracks start at 0.72 um, off the grid of offset 0 um"]


# PINS ON TRACKS
def metal2_step():
    """Step of the routed block's Metal2 tracks, in um."""
    units, _, tracks = def_tracks(built("adder4.def").read_text())
    return tracks[("Metal2", "X")][2] / units


def pin_faults(macro, step):
    """Signal pins on which no Via1 fits centred on a Metal2 track, for a cell whose origin lies on a track."""
    faults = []
    for name, pin in macro["pins"].items():
        if pin["use"] != "SIGNAL":
            continue
        fits = False
        for left, bottom, right, top in pin["rects"]:
            first = -(-(left + VIA / 2 - 1e-9) // step)
            track = first * step
            inside = 0 < track < macro["width"] - 1e-9
            fits |= inside and track + VIA / 2 <= right + 1e-9 and top - bottom >= VIA - 1e-9
        if not fits:
            faults.append(f"{macro['name']} pin {name} is crossed by no Metal2 track")
    return faults


def cell_lefs():
    paths = [path for path in sorted((ROOT / "lef").glob("*.lef")) if re.search(r"^MACRO ", path.read_text(), re.M)]
    assert paths, "lef/ holds no cell"
    return paths


@pytest.mark.parametrize("path", cell_lefs(), ids=lambda path: path.stem)
def test_lef_pins_on_routed_metal2_tracks(path):
    assert pin_faults(read_macro(path), metal2_step()) == []


def test_pin_off_track_is_found():
    macro = {"name": "case", "width": 2.4, "pins": {"A": {"use": "SIGNAL", "rects": [(0.83, 1.87, 1.09, 4.51)]}}}
    assert pin_faults(macro, 0.48) == []
    macro["pins"]["A"]["rects"] = [(0.59, 1.87, 0.85, 4.51)]
    assert pin_faults(macro, 0.48) == ["case pin A is crossed by no Metal2 track"]
    macro["pins"]["A"]["rects"] = [(2.27, 1.87, 2.53, 4.51)]
    assert pin_faults(macro, 0.48) == ["case pin A is crossed by no Metal2 track"]


def test_placed_cells_on_metal2_tracks():
    text = built("adder4.def").read_text()
    units, _, tracks = def_tracks(text)
    start, _, step = tracks[("Metal2", "X")]
    widths = {path.stem: round(read_macro(path)["width"] * units) for path in cell_lefs()}
    body = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M | re.S)
    placed = re.findall(r"^\s*- (\S+) (\S+) .*?\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\w+)", body[1], re.M)
    assert placed
    faults = [name for name, master, x, _, orient in placed
              if (int(x) - start) % step or (orient in ("FN", "S") and widths[master] % step)]
    assert faults == []


def block_pins(text):
    """(name, layer, x, y) of each placed signal pin's centre, in DEF units."""
    body = re.search(r"^PINS \d+ ;(.*?)^END PINS", text, re.M | re.S)
    assert body, "the DEF has no PINS section"
    found = []
    for entry in body[1].split(";"):
        if not entry.strip() or re.search(r"\+ USE (POWER|GROUND)", entry):
            continue
        name = re.search(r"^\s*- (\S+)", entry)[1]
        shape = re.search(r"\+ LAYER (\S+) \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", entry)
        place = re.search(r"\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) N", entry)
        assert shape and place, f"pin {name} is not placed in orientation N with one shape"
        x = int(place[1]) + (int(shape[2]) + int(shape[4])) // 2
        y = int(place[2]) + (int(shape[3]) + int(shape[5])) // 2
        found.append((name, shape[1], x, y))
    return found


def test_block_pins_on_metal2_and_metal3_tracks():
    text = built("adder4.def").read_text()
    _, _, tracks = def_tracks(text)
    pins = block_pins(text)
    assert len(pins) == len(re.search(r"module adder4 \((.*?)\);", NETLIST.read_text(), re.S)[1].split(",")) - 2
    faults = []
    for name, layer, x, y in pins:
        axis, across = {"Metal2": ("X", x), "Metal3": ("Y", y)}.get(layer, (None, None))
        if axis is None:
            faults.append(f"{name} is on {layer}")
            continue
        start, count, step = tracks[(layer, axis)]
        if (across - start) % step or not start <= across <= start + (count - 1) * step:
            faults.append(f"{name} is off the {layer} tracks")
    assert faults == []


# ROWS
def rows_and_cells(text):
    """{row y: (x, sites, step)} and {row y: [(x, width, instance, cell)]} of the routed DEF, in DEF units."""
    rows = {int(y): (int(x), int(count), int(step)) for x, y, count, step in
            re.findall(r"^ROW \S+ \S+ (-?\d+) (-?\d+) \w+ DO (\d+) BY 1 STEP (\d+) 0 ;", text, re.M)}
    units, _, _ = def_tracks(text)
    widths = {path.stem: round(read_macro(path)["width"] * units) for path in cell_lefs()}
    body = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M | re.S)
    cells = {}
    for name, master, x, y in re.findall(r"^\s*- (\S+) (\S+) .*?\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \)", body[1], re.M):
        cells.setdefault(int(y), []).append((int(x), widths[master], name, master))
    return rows, cells


def row_faults(rows, cells):
    faults = []
    for y, (x, count, step) in rows.items():
        edge = x
        for left, width, name, _ in sorted(cells.get(y, [])):
            if left != edge:
                faults.append(f"row at y = {y}: {'gap' if left > edge else 'overlap'} before {name}")
            edge = max(edge, left + width)
        if edge != x + count * step:
            faults.append(f"row at y = {y}: bare sites at the end")
    return faults


def test_every_row_is_full_without_overlap():
    rows, cells = rows_and_cells(built("adder4.def").read_text())
    assert rows and set(cells) <= set(rows)
    assert row_faults(rows, cells) == []


def test_bare_sites_in_a_row_are_found():
    rows = {0: (0, 10, 480)}
    full = [(0, 960, "tap_left", "ids_tap_1"), (960, 2880, "cell", "ids_c2_1"), (3840, 960, "tap_right", "ids_tap_1")]
    assert row_faults(rows, {0: full}) == []
    gap = [full[0], (1440, 2400, "cell", "ids_inv_1"), full[2]]
    assert row_faults(rows, {0: gap}) == ["row at y = 0: gap before cell"]
    assert row_faults(rows, {0: full[:2]}) == ["row at y = 0: bare sites at the end"]


def test_rows_end_in_taps_and_groups_have_tap_rows_between():
    rows, cells = rows_and_cells(built("adder4.def").read_text())
    groups = read_groups(GROUPS)
    group_of = {name: group for group, names in groups.members().items() for name in names}
    order = []
    for y in sorted(rows):
        row = sorted(cells[y])
        assert row[0][3] == row[-1][3] == "ids_tap_1"
        found = {group_of[name] for _, _, name, _ in row if name in group_of}
        assert len(found) <= 1, f"row at y = {y} holds {found}"
        order.append(found.pop() if found else "taps")
    height = TABLE["template"]["height"]["value"]
    overhang = TABLE["hardening"]["ring_width"]["value"] / 2
    spacers = next(count for count in range(1, 10) if count * height - 2 * overhang >= COPY)
    assert spacers == 2
    runs = [group for index, group in enumerate(order) if index == 0 or order[index - 1] != group]
    assert runs == ["copy_a", "taps", "joins", "taps", "copy_b"]
    assert order.count("taps") == 2 * spacers


# GROUP AND PAIR LISTS
def tcl_check(groups, instances):
    script = "source [lindex $argv 0]\ncheck_groups [read_groups [lindex $argv 1]] [lindex $argv 1] [lrange $argv 2 end]\n"
    return subprocess.run(["tclsh", "/dev/stdin", str(ROOT / "block/groups.tcl"), str(groups), *instances],
                          input=script, capture_output=True, text=True)


def python_check(groups, instances):
    check_groups(read_groups(groups), groups, instances)


def test_groups_match_the_netlist():
    instances = netlist_instances(NETLIST)
    python_check(GROUPS, instances)
    run = tcl_check(GROUPS, instances)
    assert run.returncode == 0, run.stderr


def test_groups_hold_their_own_cells():
    groups = read_groups(GROUPS)
    members = groups.members()
    assert all(name.startswith("a_") for name in members["copy_a"])
    assert all(name.startswith("b_") for name in members["copy_b"])
    assert not [name for name in members["joins"] if name[:2] in ("a_", "b_")]
    cells = netlist_instances(NETLIST)
    assert sorted({cells[name] for name in members["joins"]}) == ["ids_c2_1", "ids_c2s_1", "ids_cd2_1", "ids_inv_1"]


def test_pairs_are_the_joins_of_each_output():
    cells = netlist_instances(NETLIST)
    pairs = read_groups(GROUPS).pairs
    assert len(pairs) == 5
    for true, false in pairs:
        assert re.fullmatch(r"join_\w+_t", true) and false == true[:-1] + "f"
        assert cells[true] == cells[false] == "ids_c2s_1"


def test_missing_instance_fails(tmp_path):
    path = tmp_path / "groups.txt"
    path.write_text(GROUPS.read_text().replace("cd_s01 ", "cd_s01x "))
    with pytest.raises(GroupError, match="cd_s01x is not an instance of the netlist"):
        python_check(path, netlist_instances(NETLIST))
    run = tcl_check(path, netlist_instances(NETLIST))
    assert run.returncode != 0 and "cd_s01x is not an instance of the netlist" in run.stderr


def test_unlisted_instance_fails(tmp_path):
    path = tmp_path / "groups.txt"
    path.write_text(GROUPS.read_text().replace(" ack_inv", ""))
    with pytest.raises(GroupError, match="instance ack_inv of the netlist is in no row"):
        python_check(path, netlist_instances(NETLIST))
    run = tcl_check(path, netlist_instances(NETLIST))
    assert run.returncode != 0 and "ack_inv of the netlist is in no row" in run.stderr


GARBLED = {
    "unknown keyword": ("pair join_co_t join_co_f", "pairs join_co_t join_co_f"),
    "pair of one": ("pair join_co_t join_co_f", "pair join_co_t"),
    "pair of itself": ("pair join_co_t join_co_f", "pair join_co_t join_co_t"),
    "row without cells": ("row copy_a a_bit0_p", "row copy_a\nrow copy_a a_bit0_p"),
    "unknown group": ("row joins  join_s0_t", "row middle join_s0_t"),
    "bad name": ("a_bit0_s ", "a_bit0_s, "),
    "listed twice": ("a_bit0_c a_bit1_c", "a_bit0_c a_bit0_c a_bit1_c"),
    "pair outside the rows": ("pair join_co_t join_co_f", "pair join_co_t join_co_f\npair ack_inv cd_every"),
    "paired twice": ("pair join_co_t join_co_f", "pair join_co_t join_co_f\npair join_co_t ack_inv"),
    "groups out of order": ("row copy_b b_bit0_p", "row copy_a b_bit0_p"),
    "group split": ("row copy_a a_bit2_p", "row joins  cd_all\nrow copy_a a_bit2_p"),
    "cut off": ("\n", ""),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_list_fails(case, tmp_path):
    old, new = GARBLED[case]
    text = GROUPS.read_text()
    assert old in text
    path = tmp_path / "groups.txt"
    path.write_text(text.replace(old, new, 1) if case != "cut off" else text[:text.index("row joins")])
    with pytest.raises(GroupError):
        python_check(path, netlist_instances(NETLIST))
    run = tcl_check(path, netlist_instances(NETLIST))
    assert run.returncode != 0 and str(path) in run.stderr


def test_missing_list_fails(tmp_path):
    with pytest.raises(GroupError, match="the group list is missing"):
        read_groups(tmp_path / "none.txt")


# TIES
# C(x, 1) never resets and C(x, 0) never sets, so no constant and no tie cell
# may reach a rail or a C-element input.
def tie_faults(text):
    """Constants, tie cells and supply nets on signal pins of a structural netlist."""
    faults = [f"constant {value}" for value in re.findall(r"\b\d*'[bdhBDH][0-9a-fA-FxXzZ_]+", text)]
    faults += [f"assign {line.strip()}" for line in re.findall(r"^\s*assign\b.*$", text, re.M)]
    faults += [f"tie cell {name}" for name in re.findall(r"^\s*(\w*tie\w*)\s+\w+\s*\(", text, re.M | re.I)]
    for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\w+)\s*\)", text):
        if net in ("VDD", "VSS") and pin not in ("VDD", "VSS"):
            faults.append(f"pin {pin} on {net}")
    return faults


def test_no_tie_reaches_a_rail():
    assert tie_faults(NETLIST.read_text()) == []


@pytest.mark.parametrize("old, new, found", [
    (".B_T(CI_T)", ".B_T(1'b1)", "constant 1'b1"),
    (".A(a_s0_t)", ".A(VDD)", "pin A on VDD"),
    ("ids_c2s_1 join_s0_t", "ids_tiehi_1 tie_s0 (.L_HI(x)); ids_c2s_1 join_s0_t", "tie cell ids_tiehi_1"),
])
def test_tied_rail_is_found(old, new, found):
    text = NETLIST.read_text()
    assert old in text
    assert found in tie_faults(text.replace(old, new, 1))


# DISTANCES ON THE ROUTED BLOCK
def activ_by_instance(layout):
    """{instance name: its Activ in the top cell, in dbu} of a merged block GDS."""
    top = layout.top_cell()
    layer = layout.find_layer(*ACTIV)
    assert layer is not None, "the block's GDS has no Activ"
    found = {}
    for instance in top.each_inst():
        name = instance.property(write_gds.INSTANCE_NAME)
        if name is not None:
            found[name] = db.Region(instance.cell.begin_shapes_rec(layer)).transformed(instance.cplx_trans)
    return found


def least_distance(first, second, within, dbu):
    """Least edge-to-edge distance in um between two regions, or `within` when none is nearer."""
    if (first & second).count():
        return 0.0
    pairs = first.separation_check(second, round(within / dbu))
    return min((pair.distance() * dbu for pair in pairs.each()), default=within)


def distance_faults(activ, groups, dbu):
    """Faults of HR.COPY between groups and HR.DRAIN within pairs, and the least distance of each kind."""
    faults, members = [], groups.members()
    for name in groups.instances():
        if name not in activ:
            faults.append(f"{name} is not placed in the block")
    if faults:
        return faults, None, None
    regions = {group: db.Region() for group in GROUP_ORDER}
    for group, names in members.items():
        for name in names:
            regions[group] += activ[name]
    least_group = min(least_distance(regions[a], regions[b], 2 * COPY, dbu)
                      for i, a in enumerate(GROUP_ORDER) for b in GROUP_ORDER[i + 1:])
    if least_group < COPY - 1e-6:
        faults.append(f"HR.COPY: two groups are {least_group:.3f} um apart on Activ")
    least_pair = 2 * COPY
    for a, b in groups.pairs:
        distance = least_distance(activ[a], activ[b], 2 * COPY, dbu)
        least_pair = min(least_pair, distance)
        if distance < DRAIN - 1e-6:
            faults.append(f"HR.DRAIN: {a} and {b} are {distance:.3f} um apart on Activ")
    return faults, least_group, least_pair


@pytest.fixture(scope="module")
def routed_layout():
    layout = db.Layout()
    layout.read(str(built("adder4.gds")))
    return layout


def test_routed_block_keeps_group_and_pair_distances(routed_layout):
    groups = read_groups(GROUPS)
    faults, least_group, least_pair = distance_faults(activ_by_instance(routed_layout), groups, routed_layout.dbu)
    assert faults == []
    assert least_group >= COPY and least_pair >= DRAIN


def hand_placed(folder, group_gap, pair_gap):
    """A copy A cell, a pair of joins and a copy B cell, with the given Activ gaps, in dbu of 1 nm."""
    def box(x0, y0, x1, y1):
        return db.Region(db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
    joins_bottom = 8.13 + group_gap
    activ = {
        "a_cell": box(0, -0.15, 30, 8.13),
        "join_t": box(0, joins_bottom, 7.68, joins_bottom + 8.28),
        "join_f": box(7.68 + pair_gap, joins_bottom, 15.36 + pair_gap, joins_bottom + 8.28),
        "b_cell": box(0, joins_bottom + 8.28 + COPY, 30, joins_bottom + 16.56 + COPY),
    }
    path = folder / "groups.txt"
    path.write_text("row copy_a a_cell\nrow joins join_t join_f\nrow copy_b b_cell\npair join_t join_f\n")
    return distance_faults(activ, read_groups(path), 0.001)


def test_hand_placement_at_the_limits_passes(tmp_path):
    faults, least_group, least_pair = hand_placed(tmp_path, COPY, DRAIN)
    assert faults == []
    assert least_group == pytest.approx(COPY) and least_pair == pytest.approx(DRAIN)


def test_groups_just_inside_hr_copy_fail(tmp_path):
    faults, _, _ = hand_placed(tmp_path, COPY - 0.01, DRAIN)
    assert faults == [f"HR.COPY: two groups are {COPY - 0.01:.3f} um apart on Activ"]


def test_pair_just_inside_hr_drain_fails(tmp_path):
    faults, _, _ = hand_placed(tmp_path, COPY, DRAIN - 0.01)
    assert faults == [f"HR.DRAIN: join_t and join_f are {DRAIN - 0.01:.3f} um apart on Activ"]


def test_unplaced_instance_fails(routed_layout):
    activ = activ_by_instance(routed_layout)
    del activ["join_s0_t"]
    faults, _, _ = distance_faults(activ, read_groups(GROUPS), routed_layout.dbu)
    assert faults == ["join_s0_t is not placed in the block"]


# THE MERGED GDS AND THE PICTURE
def test_merged_gds_holds_drawn_cells_and_labelled_pins(routed_layout):
    top = routed_layout.top_cell()
    assert top.name == "adder4"
    masters = {routed_layout.cell(index).name for index in top.each_child_cell()}
    cells = set(netlist_instances(NETLIST).values()) | {"ids_tap_1"}
    assert cells <= masters
    labels = {shape.text_string for index in routed_layout.layer_indexes() if routed_layout.get_info(index).datatype == 25
              for shape in top.shapes(index).each() if shape.is_text()}
    ports = re.search(r"module adder4 \((.*?)\);", NETLIST.read_text(), re.S)[1].replace(",", " ").split()
    assert set(ports) <= labels


def test_cell_without_gds_stops_the_merge(tmp_path):
    with pytest.raises(write_gds.MergeError, match="ids_none_1 has no GDS"):
        write_gds.cell_layouts(["ids_none_1"], tmp_path)


def test_picture_is_small_and_says_its_generator():
    path = ROOT / "doc/reports/adder4.png"
    assert path.is_file(), f"{path} is missing; make block draws it"
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert b"tEXtComment\x00Written by block/picture.py" in data
    assert len(data) < 300_000


# BAD INPUT STOPS THE FLOW
def run_flow(tmp_path, netlist, groups):
    out = tmp_path / "out"
    env = dict(os.environ, BLOCK_NETLIST=str(netlist), BLOCK_GROUPS=str(groups), BLOCK_OUT=str(out))
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", "block/flow.tcl"],
                         cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    return run, out


def test_cell_without_lef_stops_the_flow(tmp_path):
    netlist = tmp_path / "adder4.v"
    netlist.write_text(NETLIST.read_text().replace("ids_inv_1 ack_inv", "ids_inv_9 ack_inv"))
    run, out = run_flow(tmp_path, netlist, GROUPS)
    assert run.returncode != 0
    assert "ack_inv is an instance of ids_inv_9, which has no LEF" in run.stdout + run.stderr
    assert not list(out.glob("adder4.*"))


def test_unknown_instance_stops_the_flow(tmp_path):
    groups = tmp_path / "groups.txt"
    groups.write_text(GROUPS.read_text().replace("cd_all ", "cd_every "))
    run, out = run_flow(tmp_path, NETLIST, groups)
    assert run.returncode != 0
    assert "cd_every is not an instance of the netlist" in run.stdout + run.stderr
    assert not list(out.glob("adder4.*"))


# LVS REFERENCE

def test_spice_reference_holds_every_instance(tmp_path):
    block_spice.write(NETLIST, ROOT / "build/netlist", tmp_path / "adder4.spice")
    lines = (tmp_path / "adder4.spice").read_text().splitlines()
    assert sum(line.startswith("x") for line in lines) == 40
    assert "xjoin_s0_t a_s0_t b_s0_t S0_T VDD VSS ids_c2s_1" in lines


@pytest.mark.parametrize("old, new, message", [
    (".B(b_s0_t), ", "", "leaves B of ids_c2s_1 open"),
    (".B(b_s0_t)", ".B(b_s0_t), .C(b_s0_t)", "names C, which ids_c2s_1 does not have"),
])
def test_spice_reference_refuses_a_wrong_instance(tmp_path, old, new, message):
    netlist = tmp_path / "adder4.v"
    text = NETLIST.read_text()
    assert old in text
    netlist.write_text(text.replace(old, new, 1))
    with pytest.raises(block_spice.NetlistError, match=message):
        block_spice.write(netlist, ROOT / "build/netlist", tmp_path / "adder4.spice")


def test_spice_reference_without_its_netlist_fails(tmp_path):
    with pytest.raises(block_spice.NetlistError, match="netlist is missing"):
        block_spice.write(tmp_path / "absent.v", ROOT / "build/netlist", tmp_path / "adder4.spice")
