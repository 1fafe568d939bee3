import math
import sys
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

    # RAILS AND RINGS
    def rails(self):
        half = self.rules["template.rail_width"] / 2
        self.pin("VSS", 0, -half, self.width, half)
        self.pin("VDD", 0, self.height - half, self.width, self.height + half)

    def ring(self, bottom, top):
        """A closed tap ring on Activ. Its side walls lie inside the cell and merge
        with a neighbour's, and a wall on a rail straddles the cell edge, so the
        mirrored row's wall and rail contacts land on the same shapes."""
        wall = self.rules["hardening.ring_width"]
        outer = db.Region(db.Box(0, self.um(bottom), self.um(self.width), self.um(top)))
        hole = db.Region(db.Box(self.um(wall), self.um(bottom + wall),
                                self.um(self.width - wall), self.um(top - wall)))
        self.region("Activ", outer - hole)
        return outer, hole

    def rail_contacts(self, y_centre):
        size = self.rules["kit.cont_size"]
        count = round(self.width / self.site)
        for k in range(count):
            x = snap(self.site / 2 + k * self.site - size / 2)
            self.box("Cont", x, snap(y_centre - size / 2), x + size, snap(y_centre + size / 2))

    def frame(self, has_nmos):
        """Rails, both rings, pSD, NWell and ThickGateOx, the same in every cell."""
        rules, width, height = self.rules, self.width, self.height
        wall = rules["hardening.ring_width"]
        ptap_top, ntap_bottom = rules["template.ptap_ring_top"], rules["template.ntap_ring_bottom"]
        self.rails()

        outer, hole = self.ring(-wall / 2, ptap_top)
        self.rail_contacts(0)
        grow = self.um(rules["kit.psd_over_pactiv_pwell"])
        psd = outer.sized(grow)
        if has_nmos:
            psd -= hole.sized(-grow)
        self.region("pSD", psd)

        self.ring(ntap_bottom, height + wall / 2)
        self.rail_contacts(height)
        inset = rules["kit.psd_to_nactiv_nwell"]
        self.psd_pmos = (wall + inset, ntap_bottom + wall + inset, width - wall - inset, height - wall / 2 - inset)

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
            self.box("pSD", *self.psd_pmos)
        return columns

    def gate_contact(self, kind, x_centre):
        row = self.rules[f"template.{kind}_contact_row"]
        half = self.rules["kit.cont_size"] / 2
        self.box("Cont", snap(x_centre - half), snap(row - half), snap(x_centre + half), snap(row + half))
        return snap(row - half), snap(row + half)

    def write(self, path):
        self.layout.write(str(path))
