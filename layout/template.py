import math
import sys
from contextlib import contextmanager
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "rules"))
import table  # noqa: E402

RULES = table.TABLE
RuleError = table.TableError


class Rules:
    def __init__(self, path=RULES):
        self.path = Path(path)
        self.table = table.read(self.path)

    def __getitem__(self, key):
        section, _, name = key.partition(".")
        try:
            value = self.table[section][name]["value"] if name else self.table[section]
        except (KeyError, TypeError):
            raise RuleError(f"{self.path}: no rule '{key}'")
        if name and not isinstance(value, (int, float)):
            raise RuleError(f"{self.path}: rule '{key}' is not a number")
        return value

    def layer(self, name):
        try:
            number, datatype = self.table["layers"][name]
        except (KeyError, TypeError, ValueError):
            raise RuleError(f"{self.path}: no layer '{name}'")
        return number, datatype


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 6)


def nmos_lanes(rules):
    """Heights of the Metal1 lanes in the NMOS holes, and the top of the VSS
    contacts below them."""
    cont, space, endcap = rules["kit.cont_size"], rules["kit.metal1_space"], rules["kit.metal1_endcap"]
    vss_top = snap(rules["template.nmos_bottom"] + rules["kit.activ_over_cont"] + cont)
    low = snap(vss_top + endcap + space)
    return {"vss_top": vss_top,
            "bottom": snap(rules["template.rail_width"] / 2 + rules["kit.metal1_space_wide"]),
            "low": low, "high": snap(low + cont + space),
            "top": snap(rules["template.nmos_contact_row"] - cont / 2)}


class Diffusion:
    """A source or drain region of a strip. Contacts fill one column, limited to
    low .. high when given. gate_at widens the region so that the next gate
    starts there, to line gates up with another strip."""

    def __init__(self, contacted=True, low=None, high=None, gate_at=None):
        self.contacted = contacted
        self.low, self.high = low, high
        self.gate_at = gate_at


class Gate:
    def __init__(self, kind, left, right, bottom, top):
        self.kind = kind
        self.left, self.right = left, right
        self.bottom, self.top = bottom, top


class Strip:
    """Gates in x order; regions as (left, right, contact column or None)."""

    def __init__(self, kind):
        self.kind = kind
        self.gates = []
        self.regions = []
        self.right = None


class Cell:
    """One cell of the template: sizes in um, origin at the bottom-left corner."""

    def __init__(self, name, sites, rules):
        self.rules = rules
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.grid = rules["grid"]
        self.site = rules["template.site_width"]
        self.height = rules["template.height"]
        self.width = snap(sites * self.site)
        self.labels = {}

    def um(self, value):
        return int(round(value * 1000))

    def shapes(self, layer):
        return self.top.shapes(self.layout.layer(*self.rules.layer(layer)))

    def box(self, layer, left, bottom, right, top):
        box = db.Box(self.um(left), self.um(bottom), self.um(right), self.um(top))
        self.shapes(layer).insert(box)
        return box

    def region(self, layer, region):
        self.shapes(layer).insert(region)

    def pin(self, net, left, bottom, right, top):
        self.box("Metal1", left, bottom, right, top)
        self.box("Metal1_pin", left, bottom, right, top)
        if net not in self.labels:
            self.labels[net] = True
            self.shapes("Metal1_label").insert(
                db.Text(net, db.Trans(self.um((left + right) / 2), self.um((bottom + top) / 2))))

    # CONTACTS
    def contacts(self, layer_name, left, bottom, right, top):
        """Fill a box with the most contacts at least Cnt.b apart, centred."""
        rules = self.rules
        size, space = rules["kit.cont_size"], rules["kit.cont_space"]
        columns = max(1, math.floor((right - left + space) / (size + space) + 1e-9))
        rows = max(1, math.floor((top - bottom + space) / (size + space) + 1e-9))
        x0 = snap(left + (right - left - (columns * size + (columns - 1) * space)) / 2)
        y0 = snap(bottom + (top - bottom - (rows * size + (rows - 1) * space)) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = x0 + column * (size + space), y0 + row * (size + space)
                self.box("Cont", x, y, x + size, y + size)
        return y0, snap(y0 + rows * size + (rows - 1) * space)

    @contextmanager
    def drawn_in(self, name):
        """Draw into a child cell at its own origin. Its strips add no pSD, which
        the frame draws over each PMOS hole once the blocks are placed."""
        top = self.top
        self.top, self.psd_pmos = self.layout.create_cell(name), []
        try:
            yield
        finally:
            self.top = top

    # RAILS AND RINGS
    def rails(self):
        half = self.rules["template.rail_width"] / 2
        self.pin("VSS", 0, -half, self.width, half)
        self.pin("VDD", 0, self.height - half, self.width, self.height + half)

    def hole_spans(self, dividers=()):
        """The x spans of the ring holes, split by walls whose left edges are at
        the given x."""
        wall = self.rules["hardening.ring_width"]
        edges = [0] + sorted(dividers)
        ends = sorted(dividers) + [snap(self.width - wall)]
        return [(snap(left + wall), right) for left, right in zip(edges, ends)]

    def ring(self, bottom, top, dividers=()):
        """A closed tap ring on Activ. Its side walls lie inside the cell and merge
        with a neighbour's, and a wall on a rail straddles the cell edge, so the
        mirrored row's wall and rail contacts land on the same shapes. Dividers
        add inner walls, one hole on each side of them."""
        wall = self.rules["hardening.ring_width"]
        outer = db.Region(db.Box(0, self.um(bottom), self.um(self.width), self.um(top)))
        hole = db.Region()
        for left, right in self.hole_spans(dividers):
            hole.insert(db.Box(self.um(left), self.um(bottom + wall), self.um(right), self.um(top - wall)))
        self.region("Activ", outer - hole)
        return outer, hole

    def rail_contacts(self, y_centre):
        size = self.rules["kit.cont_size"]
        count = round(self.width / self.site)
        for k in range(count):
            x = snap(self.site / 2 + k * self.site - size / 2)
            self.box("Cont", x, snap(y_centre - size / 2), x + size, snap(y_centre + size / 2))

    def frame(self, has_nmos, dividers=()):
        """Rails, both rings, pSD, NWell and ThickGateOx, the same in every cell.
        Dividers split both rings, for cells whose halves each need a ring pair."""
        rules, width, height = self.rules, self.width, self.height
        wall = rules["hardening.ring_width"]
        ptap_top, ntap_bottom = rules["template.ptap_ring_top"], rules["template.ntap_ring_bottom"]
        self.rails()

        outer, hole = self.ring(-wall / 2, ptap_top, dividers)
        self.rail_contacts(0)
        grow = self.um(rules["kit.psd_over_pactiv_pwell"])
        psd = outer.sized(grow)
        if has_nmos:
            psd -= hole.sized(-grow)
        self.region("pSD", psd)

        self.ring(ntap_bottom, height + wall / 2, dividers)
        self.rail_contacts(height)
        inset = rules["kit.psd_to_nactiv_nwell"]
        bottom, top = ntap_bottom + wall + inset, height - wall / 2 - inset
        self.psd_pmos = [(snap(left + inset), bottom, snap(right - inset), top)
                         for left, right in self.hole_spans(dividers)]

        well = rules["kit.nwell_over_ntap_hv"]
        self.box("NWell", -well, rules["template.nwell_edge"], width + well, height + wall / 2 + well)
        self.box("ThickGateOx", -rules["template.tgo_grow_x"], -rules["template.tgo_grow_y"],
                 width + rules["template.tgo_grow_x"], height + rules["template.tgo_grow_y"])
        self.box("prBoundary", 0, 0, width, height)

    # TRANSISTORS
    def transistors(self, kind, gates, width, length, contacted):
        """One Activ strip with gates at the given left edges. contacted[i] says
        whether the diffusion left of gate i (and, at the end, right of the last
        gate) carries a contact column. Returns the contact spans by column."""
        rules = self.rules
        cont, to_poly, over = rules["kit.cont_size"], rules["kit.activ_cont_to_poly"], rules["kit.activ_over_cont"]
        if kind == "nmos":
            bottom = rules["template.nmos_bottom"]
            top = snap(bottom + width)
        else:
            top = rules["template.pmos_top"]
            bottom = snap(top - width)
        left = snap(gates[0] - (to_poly + cont + over if contacted[0] else rules["kit.poly_endcap"]))
        right = snap(gates[-1] + length + (to_poly + cont + over if contacted[-1] else rules["kit.poly_endcap"]))
        self.box("Activ", left, bottom, right, top)

        columns = {}
        edges = [gates[0] - to_poly - cont] + [g + length + to_poly for g in gates]
        for index, x in enumerate(edges):
            if contacted[index]:
                x = snap(x)
                low, high = self.contacts("Cont", x, bottom + over, x + cont, top - over)
                columns[index] = (x, low, x + cont, high)

        endcap = rules["kit.poly_endcap"]
        for g in gates:
            if kind == "nmos":
                row = rules["template.nmos_contact_row"]
                poly = (g, snap(bottom - endcap), g + length,
                        snap(row + cont / 2 + rules["kit.poly_over_cont"]))
            else:
                row = rules["template.pmos_contact_row"]
                poly = (g, snap(row - cont / 2 - rules["kit.poly_over_cont"]), g + length, snap(top + endcap))
            self.box("GatPoly", *[snap(v) for v in poly])
        if kind == "pmos":
            for box in self.psd_pmos:
                self.box("pSD", *box)
        return columns

    def gate_contact(self, kind, x_centre, y_centre=None):
        row = self.rules[f"template.{kind}_contact_row"] if y_centre is None else y_centre
        half = self.rules["kit.cont_size"] / 2
        self.box("Cont", snap(x_centre - half), snap(row - half), snap(x_centre + half), snap(row + half))
        return snap(row - half), snap(row + half)

    # STRIPS
    def strip(self, kind, left, parts):
        """Gates in a row on one Activ, from x = left. parts alternates regions
        (Diffusion) and device widths, beginning and ending with a region. A region
        between devices of different widths keeps the wider Activ only around its
        contacts, or Act.c beyond the wider gate if it has none."""
        rules = self.rules
        cont, to_poly, over = rules["kit.cont_size"], rules["kit.activ_cont_to_poly"], rules["kit.activ_over_cont"]
        length, endcap = rules["template.gate_length"], rules["kit.poly_endcap"]
        extension = rules["kit.activ_over_gate"]
        regions, widths = parts[0::2], parts[1::2]
        if len(regions) != len(widths) + 1:
            raise RuleError(f"{self.name}: a strip needs a region on both sides of every gate")

        def span(width):
            if kind == "nmos":
                bottom = rules["template.nmos_bottom"]
                return bottom, snap(bottom + width)
            top = rules["template.pmos_top"]
            return snap(top - width), top

        activ = db.Region()
        strip = Strip(kind)
        x = left
        for index, region in enumerate(regions):
            before = widths[index - 1] if index > 0 else None
            after = widths[index] if index < len(widths) else None
            sides = [w for w in (before, after) if w is not None]
            step = len(sides) == 2 and before != after
            width = self.region_width(region, before, after)
            if region.gate_at is not None:
                width = max(width, region.gate_at - x)
            width = snap(width)
            right = snap(x + width)

            if region.contacted:
                if before is None:
                    column_left = x + over
                elif after is None:
                    column_left = right - over - cont
                elif step and after > before:
                    column_left = right - to_poly - cont
                elif step:
                    column_left = x + to_poly
                else:
                    column_left = x + (width - cont) / 2
                column_left = snap(column_left)

            low, high = span(min(sides))
            activ.insert(self.box_um(x, low, right, high))
            if step:
                wide_left = before > after
                if region.contacted:
                    edge = column_left + cont + over if wide_left else column_left - over
                else:
                    edge = x + extension if wide_left else right - extension
                tall_low, tall_high = span(max(sides))
                if wide_left:
                    activ.insert(self.box_um(x, tall_low, snap(edge), tall_high))
                else:
                    activ.insert(self.box_um(snap(edge), tall_low, right, tall_high))
            if region.contacted:
                bottom, top = span(max(sides))
                bottom, top = snap(bottom + over), snap(top - over)
                if region.low is not None:
                    bottom = max(bottom, region.low)
                if region.high is not None:
                    top = min(top, region.high)
                y_low, y_high = self.contacts("Cont", column_left, bottom, column_left + cont, top)
                column = (column_left, y_low, snap(column_left + cont), y_high)
                strip.regions.append((x, right, column))
            else:
                strip.regions.append((x, right, None))
            x = right

            if after is not None:
                low, high = span(after)
                activ.insert(self.box_um(x, low, snap(x + length), high))
                self.box("GatPoly", x, snap(low - endcap), snap(x + length), snap(high + endcap))
                strip.gates.append(Gate(kind, x, snap(x + length), low, high))
                x = snap(x + length)

        self.region("Activ", activ.merged())
        if kind == "pmos":
            for box in self.psd_pmos:
                self.box("pSD", *box)
        strip.right = x
        return strip

    def region_width(self, region, before, after):
        rules = self.rules
        cont, to_poly, over = rules["kit.cont_size"], rules["kit.activ_cont_to_poly"], rules["kit.activ_over_cont"]
        clearance, extension = rules["kit.poly_to_activ"], rules["kit.activ_over_gate"]
        if before is None or after is None:
            return over + cont + to_poly if region.contacted else extension
        step = before != after
        if region.contacted:
            return to_poly + cont + over + clearance if step else 2 * to_poly + cont
        return max(rules["kit.gate_space_hv"], extension + clearance) if step else rules["kit.gate_space_hv"]

    def strip_length(self, parts):
        regions, widths = parts[0::2], parts[1::2]
        total = len(widths) * self.rules["template.gate_length"]
        for index, region in enumerate(regions):
            before = widths[index - 1] if index > 0 else None
            after = widths[index] if index < len(widths) else None
            total += self.region_width(region, before, after)
        return snap(total)

    def line_up(self, left, *strips):
        """Widen regions of strips with the same number of gates, so that their
        gates start at the same x. Returns the end of the longest strip."""
        length = self.rules["template.gate_length"]
        x = left
        count = len(strips[0][1::2])
        for index in range(count + 1):
            width = 0
            for parts in strips:
                widths = parts[1::2]
                before = widths[index - 1] if index > 0 else None
                after = widths[index] if index < count else None
                width = max(width, self.region_width(parts[2 * index], before, after))
            x = snap(x + width)
            if index < count:
                for parts in strips:
                    parts[2 * index].gate_at = x
                x = snap(x + length)
        return x

    def contact_gate(self, gate, y_centre=None, x_centre=None):
        """A contact on a strip's gate, its poly drawn out to reach it."""
        rules = self.rules
        x_centre = snap((gate.left + gate.right) / 2) if x_centre is None else x_centre
        low, high = self.gate_contact(gate.kind, x_centre, y_centre)
        reach = rules["kit.poly_over_cont"]
        if gate.kind == "nmos":
            self.box("GatPoly", gate.left, gate.top, gate.right, snap(high + reach))
        else:
            self.box("GatPoly", gate.left, snap(low - reach), gate.right, gate.bottom)
        half = rules["kit.cont_size"] / 2
        return snap(x_centre - half), low, snap(x_centre + half), high

    # POLY WIRING
    def jumper(self, x_start, x_end, y_centre):
        """A straight GatPoly run with a contact centred on each end, for one net
        to pass under the Metal1 of another."""
        rules = self.rules
        half = rules["kit.cont_size"] / 2
        pad = half + rules["kit.poly_over_cont"]
        x_start, x_end = sorted((x_start, x_end))
        self.box("GatPoly", snap(x_start - pad), snap(y_centre - pad), snap(x_end + pad), snap(y_centre + pad))
        ends = []
        for x in (x_start, x_end):
            self.box("Cont", snap(x - half), snap(y_centre - half), snap(x + half), snap(y_centre + half))
            ends.append((snap(x - half), snap(y_centre - half), snap(x + half), snap(y_centre + half)))
        return ends

    def box_um(self, left, bottom, right, top):
        return db.Box(self.um(left), self.um(bottom), self.um(right), self.um(top))

    def write(self, path):
        self.layout.write(str(path))
