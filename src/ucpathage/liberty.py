# ---------------------------------------------------------------------------
# liberty.py    Liberty writer for one corner
# ---------------------------------------------------------------------------

from . import edges
from .characterise import QUANTITIES, Corner, pin_capacitance
from .kit import GROUND_PINS, SUPPLY_PINS
from .project import write_text

TABLE_GROUPS = {
    "delay_rise": "cell_rise",
    "delay_fall": "cell_fall",
    "slew_rise": "rise_transition",
    "slew_fall": "fall_transition",
}


class LibertyError(RuntimeError):
    pass


def _number(value):
    return f"{value:.10f}"


def _list(values):
    return '"' + ", ".join(_number(v) for v in values) + '"'


class Writer:
    def __init__(self, header, kit, command, pin_edges=None, constraints=None):
        self.header = header
        self.kit = kit
        self.command = command
        self.pin_edges = pin_edges or {}
        self.constraints = constraints or {}
        self.lines = []

    def line(self, depth, text):
        self.lines.append("    " * depth + text)

    def attribute(self, depth, name, value, quoted=True):
        self.line(depth, f'{name} : "{value}";' if quoted else f"{name} : {value};")

    # ------------------------------------------------------------------
    # Library
    # ------------------------------------------------------------------

    def library(self, corner, cells, specs, tables):
        corner = Corner.parse(corner) if isinstance(corner, str) else corner
        self.corner = corner
        attributes = self.header.attributes
        self.line(0, f"/* {corner.name}: written by ucpathage from its own ngspice runs")
        self.line(0, f"   command: {self.command} */")
        self.line(0, f'library ("ucpathage_lpflow_{corner.name}") {{')
        self.line(1, 'technology ("cmos");')
        for name in ("delay_model", "time_unit", "voltage_unit", "current_unit",
                     "pulling_resistance_unit", "leakage_power_unit"):
            self.attribute(1, name, attributes[name])
        value, unit = self.header.capacitive_load_unit
        self.line(1, f'capacitive_load_unit ({value}, "{unit}");')
        for name in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                     "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                     "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library"):
            self.attribute(1, name, attributes[name], quoted=False)

        self.attribute(1, "default_operating_conditions", corner.name)
        self.attribute(1, "nom_process", "1.0", quoted=False)
        self.attribute(1, "nom_voltage", f"{corner.vdd:.4f}", quoted=False)
        self.attribute(1, "nom_temperature", f"{corner.temp:.4f}", quoted=False)
        self.line(1, f'operating_conditions ("{corner.name}") {{')
        self.attribute(2, "process", "1.0", quoted=False)
        self.attribute(2, "voltage", f"{corner.vdd:.4f}", quoted=False)
        self.attribute(2, "temperature", f"{corner.temp:.4f}", quoted=False)
        self.attribute(2, "tree_type", "balanced_tree")
        self.line(1, "}")

        for name in SUPPLY_PINS:
            self.line(1, f'voltage_map ("{name}", {corner.vdd:.4f});')
        for name in GROUND_PINS:
            self.line(1, f'voltage_map ("{name}", 0.0000);')

        for text in (self.header.driver_template, self.header.driver_waveform):
            for line in text.strip().splitlines():
                self.line(1, line)

        # each input pin's driver edge, with which its tables were characterised
        for cell in cells:
            for pin in sorted({t.arc.related for t in tables.values() if t.arc.cell == cell}):
                edge = self.edge_of(corner, cell, pin)
                if edge is None:
                    continue
                slews = sorted({slew for t in tables.values() if (t.arc.cell, t.arc.related) == (cell, pin)
                                for slew in t.slews})
                for rising in (True, False):
                    for line in edges.waveform_group(edge, rising, slews, self.header.thresholds(),
                                                     self.header.driver_template_name):
                        self.line(1, line)

        sizes = sorted({(len(t.slews), len(t.loads)) for t in tables.values()})
        for rows, columns in sizes:
            self.line(1, f'lu_table_template ("{self.template(rows, columns)}") {{')
            self.attribute(2, "variable_1", "input_net_transition")
            self.attribute(2, "variable_2", "total_output_net_capacitance")
            self.line(2, f'index_1 ("{", ".join(str(n + 1) for n in range(rows))}");')
            self.line(2, f'index_2 ("{", ".join(str(n + 1) for n in range(columns))}");')
            self.line(1, "}")

        for rows, columns in sorted({(len(c.enable_slews), len(c.data_slews)) for c in self.constraints.values()}):
            self.line(1, f'lu_table_template ("{self.constraint_template(rows, columns)}") {{')
            self.attribute(2, "variable_1", "related_pin_transition")
            if columns:
                self.attribute(2, "variable_2", "constrained_pin_transition")
            self.line(2, f'index_1 ("{", ".join(str(n + 1) for n in range(rows))}");')
            if columns:
                self.line(2, f'index_2 ("{", ".join(str(n + 1) for n in range(columns))}");')
            self.line(1, "}")

        for cell in cells:
            self.cell(specs[cell], {k: t for k, t in tables.items() if t.arc.cell == cell})
        self.line(0, "}")
        return "\n".join(self.lines) + "\n"

    def edge_of(self, corner, cell, pin):
        """A pin's recorded edge, or None where the pin takes the header's ramp.

        A writer given no edges writes the header's ramp at every pin, and one given edges refuses a
        pin without its own.
        """
        if not self.pin_edges:
            return None
        if (cell, pin) not in self.pin_edges:
            raise LibertyError(f"{corner.name}: no driver edge of {cell}/{pin}")
        edge = self.pin_edges[(cell, pin)]
        if edge.name == edges.RAMP:
            return None
        if edge.corner != corner.name:
            raise LibertyError(f"{corner.name}: the driver edge of {cell}/{pin} is of {edge.corner}")
        return edge

    def template(self, rows, columns):
        return f"{self.header.delay_template_prefix}_{rows}_{columns}"

    @staticmethod
    def constraint_template(rows, columns):
        """The kit's names of constraint templates, vio_3_3_1 for setup and hold, constraint_3_0_1 for a pulse."""
        return f"vio_{rows}_{columns}_1" if columns else f"constraint_{rows}_0_1"

    # ------------------------------------------------------------------
    # Cell
    # ------------------------------------------------------------------

    def cell(self, spec, tables):
        name = spec["name"]
        if not tables:
            raise LibertyError(f"{name} has no characterised arc")
        self.line(1, f'cell ("{name}") {{')
        self.attribute(2, "area", f"{self.kit.area(name):.6f}", quoted=False)
        for key, value in spec.get("attributes", {}).items():
            self.attribute(2, key, value)

        if "latch" in spec:
            latch = spec["latch"]
            names = ", ".join(f'"{name}"' for name in latch["names"])
            self.line(2, f"latch ({names}) {{")
            self.attribute(3, "data_in", latch["data_in"])
            self.attribute(3, "enable", latch["enable"])
            self.line(2, "}")

        for pg in spec["pg_pin"]:
            self.line(2, f'pg_pin ("{pg["name"]}") {{')
            self.attribute(3, "pg_type", pg["type"])
            self.attribute(3, "voltage_name", pg["name"])
            if "bias" in pg:
                self.attribute(3, "related_bias_pin", pg["bias"])
            if pg["type"] in ("nwell", "pwell"):
                self.attribute(3, "physical_connection", "device_layer")
            self.line(2, "}")

        for pin in spec["pin"]:
            self.pin(spec, pin, tables)
        self.line(1, "}")

    def pin(self, spec, pin, tables):
        self.line(2, f'pin ("{pin["name"]}") {{')
        self.attribute(3, "direction", pin["direction"])
        self.attribute(3, "related_power_pin", spec["power"])
        self.attribute(3, "related_ground_pin", spec["ground"])
        for key, value in pin.get("attributes", {}).items():
            self.attribute(3, key, value)

        if pin["direction"] == "input":
            own = [t for t in tables.values() if t.arc.related == pin["name"]]
            if not own:
                raise LibertyError(f"{spec['name']}/{pin['name']} drives no characterised arc")
            rise, fall = pin_capacitance(tables, spec["name"], pin["name"], self.header.capacitance_scale)
            self.attribute(3, "clock", "true" if pin.get("clock") else "false")
            edge = self.edge_of(self.corner, spec["name"], pin["name"])
            for rising in (True, False):
                name = self.header.driver_waveform_name if edge is None else edge.waveform_name(rising)
                self.attribute(3, f"driver_waveform_{'rise' if rising else 'fall'}", name)
            self.attribute(3, "capacitance", _number((rise + fall) / 2), quoted=False)
            self.attribute(3, "rise_capacitance", _number(rise), quoted=False)
            self.attribute(3, "fall_capacitance", _number(fall), quoted=False)
            self.attribute(3, "max_transition", _number(max(t.slews[-1] for t in own)), quoted=False)
            for constraint in sorted((c for c in self.constraints.values()
                                      if c.cell == spec["name"] and c.pin == pin["name"]), key=lambda c: c.kind):
                self.constraint(constraint)
        else:
            own = [t for t in tables.values() if t.arc.pin == pin["name"]]
            self.attribute(3, "function", pin["function"])
            self.attribute(3, "power_down_function", f"(!{spec['power']}+{spec['ground']})")
            self.attribute(3, "max_capacitance", _number(min(t.loads[-1] for t in own)), quoted=False)
            for table in sorted(own, key=lambda t: t.arc.related):
                self.timing(table)
        self.line(2, "}")

    def timing(self, table):
        arc = table.arc
        template = self.template(len(table.slews), len(table.loads))
        self.line(3, "timing () {")
        self.attribute(4, "related_pin", arc.related)
        self.attribute(4, "timing_sense", arc.sense)
        self.attribute(4, "timing_type", arc.type)
        for quantity in QUANTITIES:
            self.line(4, f'{TABLE_GROUPS[quantity]} ("{template}") {{')
            self.line(5, f"index_1 ({_list(table.slews)});")
            self.line(5, f"index_2 ({_list(table.loads)});")
            rows = table.table(quantity, self.header.time_scale)
            self.line(5, "values ( \\")
            for number, row in enumerate(rows):
                end = ", \\" if number < len(rows) - 1 else " \\"
                self.line(6, _list(row) + end)
            self.line(5, ");")
            self.line(4, "}")
        self.line(3, "}")


    def constraint(self, table):
        """A setup or hold group with both D edges, or the enable's high pulse width."""
        template = self.constraint_template(len(table.enable_slews), len(table.data_slews))
        self.line(3, "timing () {")
        self.attribute(4, "related_pin", table.related)
        self.attribute(4, "timing_type", table.timing_type)
        edges_written = (True,) if table.kind == "pulse" else (True, False)
        for rising in edges_written:
            self.line(4, f'{"rise" if rising else "fall"}_constraint ("{template}") {{')
            self.line(5, f"index_1 ({_list(table.enable_slews)});")
            rows = table.table(rising, self.header.time_scale)
            if table.data_slews:
                self.line(5, f"index_2 ({_list(table.data_slews)});")
                self.line(5, "values ( \\")
                for number, row in enumerate(rows):
                    end = ", \\" if number < len(rows) - 1 else " \\"
                    self.line(6, _list(row) + end)
                self.line(5, ");")
            else:
                self.line(5, f"values ({_list([row[0] for row in rows])});")
            self.line(4, "}")
        self.line(3, "}")


def write(path, corner, cells, specs, tables, header, kit, command, pin_edges=None, constraints=None):
    text = Writer(header, kit, command, pin_edges, constraints).library(corner, cells, specs, tables)
    return write_text(path, text)
