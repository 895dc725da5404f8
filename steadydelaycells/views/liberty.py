"""Liberty writer: one library per cell per corner, deterministic text.

Everything a cell's timing and power model holds is data (`Table`, `Arc`, `PowerArc`,
`Pin`, `CellModel`); the writer only formats it, in a fixed order (pins by name, arcs by
(pin, related_pin, timing_type, when), tables by kind) with one number format (`NUM`),
so that regeneration from the same data is byte-identical. Templates are derived from the
table shapes (delay_template<n1>x<n2>, constraint_template..., power_template...) and each
table writes its own index_1/index_2, as the hs Liberty does.

Units and header follow sky130_fd_sc_hs: 1ns, 1pF, 1V, 1mA, 1nW, 1kohm; internal power
in pJ (pF * V^2) per transition; thresholds given by the caller (read from the hs Liberty).

An arc of a clocked (CD) cell is written the same way as a combinational one: e.g.
  Arc("X", "CLK", "negative_unate", "combinational", {...})        C-Q
  Arc("X", "A", "positive_unate", "combinational", {...})          D-Q
  Arc("A", "CLK", None, "non_seq_setup_falling", {"rise_constraint": ...})
a constraint arc sits on the constrained pin and uses rise_constraint/fall_constraint tables.
"""
from dataclasses import dataclass, field
from pathlib import Path

from .. import files

DECIMALS = 7
NUM = "{:." + str(DECIMALS) + "f}"

DELAY_KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_KINDS = ("rise_constraint", "fall_constraint")
POWER_KINDS = ("rise_power", "fall_power")
TIMING_KINDS = DELAY_KINDS + CONSTRAINT_KINDS

PG_PINS = (("VGND", "primary_ground"), ("VNB", "primary_ground"),
           ("VPB", "primary_power"), ("VPWR", "primary_power"))
GROUND = {"VGND", "VNB"}


def num(x: float) -> str:
    s = NUM.format(float(x))
    if float(s) == 0.0:
        s = NUM.format(0.0)
    return s


@dataclass(frozen=True)
class Table:
    index_1: tuple                 # input (or related pin) transition, ns
    index_2: tuple = ()            # output load, pF (or constrained pin transition); () for 1-D
    values: tuple = ()             # rows per index_1 entry, each a tuple per index_2 entry

    def __post_init__(self):
        object.__setattr__(self, "index_1", tuple(float(v) for v in self.index_1))
        object.__setattr__(self, "index_2", tuple(float(v) for v in self.index_2))
        if self.index_2:
            rows = tuple(tuple(float(v) for v in r) for r in self.values)
            if len(rows) != len(self.index_1) or any(len(r) != len(self.index_2) for r in rows):
                raise ValueError(f"table values are not {len(self.index_1)} x {len(self.index_2)}")
        else:
            rows = tuple(float(v) for v in self.values)
            if len(rows) != len(self.index_1):
                raise ValueError(f"1-D table has {len(rows)} values for {len(self.index_1)} indices")
        object.__setattr__(self, "values", rows)

    @property
    def shape(self) -> tuple:
        return (len(self.index_1), len(self.index_2))


@dataclass
class Arc:
    pin: str                        # the pin the timing group sits on (output, or constrained input)
    related_pin: str
    timing_sense: str | None        # positive_unate / negative_unate / non_unate / None (constraints)
    timing_type: str = "combinational"
    tables: dict = field(default_factory=dict)   # kind -> Table, kinds from TIMING_KINDS
    when: str | None = None

    def key(self):
        return (self.pin, self.related_pin, self.timing_type, self.when or "")


@dataclass
class PowerArc:
    pin: str
    related_pin: str | None         # None: hidden power of an input pin (1-D tables)
    tables: dict = field(default_factory=dict)   # rise_power / fall_power -> Table
    when: str | None = None

    def key(self):
        return (self.pin, self.related_pin or "", self.when or "")


@dataclass
class Pin:
    name: str
    direction: str                  # input / output
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    function: str | None = None
    clock: bool = False
    max_transition: float | None = None
    max_capacitance: float | None = None


@dataclass
class CellModel:
    name: str
    area: float
    pins: list
    arcs: list = field(default_factory=list)
    power: list = field(default_factory=list)
    leakage: list = field(default_factory=list)   # [(when, nW)]
    footprint: str | None = None
    comments: list = field(default_factory=list)  # lines of a /* */ block at the top of the cell

    @property
    def cell_leakage(self) -> float:
        return sum(v for _, v in self.leakage) / len(self.leakage) if self.leakage else 0.0


@dataclass
class Corner:
    label: str                      # e.g. tt_025C_1v80
    voltage: float
    temperature: float
    process: float = 1.0


# Default thresholds are those of the hs Liberty; callers pass the ones read from it.
HS_THRESHOLDS = {
    "input_threshold_pct_fall": 0.5, "input_threshold_pct_rise": 0.5,
    "output_threshold_pct_fall": 0.5, "output_threshold_pct_rise": 0.5,
    "slew_derate_from_library": 1.0,
    "slew_lower_threshold_pct_fall": 0.2, "slew_lower_threshold_pct_rise": 0.2,
    "slew_upper_threshold_pct_fall": 0.8, "slew_upper_threshold_pct_rise": 0.8,
}


def _template_name(kind: str, shape: tuple) -> str:
    n1, n2 = shape
    if kind in POWER_KINDS:
        base = "power_template"
    elif kind in CONSTRAINT_KINDS:
        base = "constraint_template"
    else:
        base = "delay_template"
    return f"{base}{n1}x{n2}" if n2 else f"{base}{n1}"


def _templates(cells) -> list:
    seen = set()
    for c in cells:
        for a in c.arcs:
            for k, t in a.tables.items():
                seen.add((_template_name(k, t.shape), k in POWER_KINDS, k in CONSTRAINT_KINDS, t.shape))
        for p in c.power:
            for k, t in p.tables.items():
                seen.add((_template_name(k, t.shape), True, False, t.shape))
    return sorted(seen)


def _q(s: str) -> str:
    return f'"{s}"'


def _list(vals) -> str:
    return '"' + ", ".join(num(v) for v in vals) + '"'


def _table_lines(kind: str, t: Table, ind: str) -> list:
    out = [f"{ind}{kind} ({_q(_template_name(kind, t.shape))}) {{",
           f"{ind}    index_1({_list(t.index_1)});"]
    if t.index_2:
        out.append(f"{ind}    index_2({_list(t.index_2)});")
        rows = [_list(r) for r in t.values]
        out.append(f"{ind}    values({rows[0]}" + ("" if len(rows) == 1 else ", \\"))
        for i, r in enumerate(rows[1:], 1):
            out.append(f"{ind}        {r}" + (", \\" if i < len(rows) - 1 else ""))
        out[-1] += ");"
    else:
        out.append(f"{ind}    values({_list(t.values)});")
    out.append(f"{ind}}}")
    return out


def library_text(lib_name: str, corner: Corner, cells, thresholds=None) -> str:
    th = dict(HS_THRESHOLDS)
    th.update(thresholds or {})
    cells = sorted(cells, key=lambda c: c.name)
    L = [f"library ({_q(lib_name)}) {{",
         '    technology("cmos");',
         '    delay_model : "table_lookup";',
         '    bus_naming_style : "%s[%d]";',
         '    time_unit : "1ns";',
         '    voltage_unit : "1V";',
         '    leakage_power_unit : "1nW";',
         '    current_unit : "1mA";',
         '    pulling_resistance_unit : "1kohm";',
         '    capacitive_load_unit(1.0000000000, "pf");',
         "    revision : 1.0000000;",
         "    default_cell_leakage_power : 0.0000000;",
         "    default_fanout_load : 1.0000000;",
         "    default_inout_pin_cap : 0.0000000;",
         "    default_input_pin_cap : 0.0000000;",
         "    default_max_transition : 1.5000000;",
         "    default_output_pin_cap : 0.0000000;",
         "    default_leakage_power_density : 0.0000000;",
         f"    default_operating_conditions : {_q(corner.label)};",
         f"    operating_conditions ({_q(corner.label)}) {{",
         f"        voltage : {num(corner.voltage)};",
         f"        process : {num(corner.process)};",
         f"        temperature : {num(corner.temperature)};",
         '        tree_type : "balanced_tree";',
         "    }"]
    for name, is_power, is_constraint, (n1, n2) in _templates(cells):
        grp = "power_lut_template" if is_power else "lu_table_template"
        if is_power:
            v1, v2 = "input_transition_time", "total_output_net_capacitance"
        elif is_constraint:
            v1, v2 = "related_pin_transition", "constrained_pin_transition"
        else:
            v1, v2 = "input_net_transition", "total_output_net_capacitance"
        L.append(f"    {grp} ({_q(name)}) {{")
        L.append(f"        variable_1 : {_q(v1)};")
        if n2:
            L.append(f"        variable_2 : {_q(v2)};")
        L.append('        index_1("' + ", ".join(str(i + 1) for i in range(n1)) + '");')
        if n2:
            L.append('        index_2("' + ", ".join(str(i + 1) for i in range(n2)) + '");')
        L.append("    }")
    for pg, _ in PG_PINS:
        v = 0.0 if pg in GROUND else corner.voltage
        L.append(f"    voltage_map({_q(pg)}, {num(v)});")
    L.append(f"    nom_process : {num(corner.process)};")
    L.append(f"    nom_temperature : {num(corner.temperature)};")
    L.append(f"    nom_voltage : {num(corner.voltage)};")
    for k in sorted(th):
        v = th[k] if k == "slew_derate_from_library" else 100.0 * th[k]
        L.append(f"    {k} : {num(v)};")
    for c in cells:
        L.append("")
        L += _cell_lines(c)
    L.append("}")
    return "\n".join(L) + "\n"


def _cell_lines(c: CellModel) -> list:
    I = "    "
    L = [f"{I}cell ({_q(c.name)}) {{"]
    if c.comments:
        L.append(f"{I*2}/*")
        for line in c.comments:
            if "*/" in line or "/*" in line:
                raise ValueError(f"comment line of {c.name} holds a comment delimiter: {line!r}")
            L.append(f"{I*2} * {line}".rstrip())
        L.append(f"{I*2} */")
    for when, v in sorted(c.leakage, key=lambda x: x[0]):
        L += [f"{I*2}leakage_power () {{", f"{I*3}value : {num(v)};", f"{I*3}when : {_q(when)};", f"{I*2}}}"]
    L.append(f"{I*2}area : {num(c.area)};")
    if c.footprint:
        L.append(f"{I*2}cell_footprint : {_q(c.footprint)};")
    L.append(f"{I*2}cell_leakage_power : {num(c.cell_leakage)};")
    for pg, typ in PG_PINS:
        L += [f"{I*2}pg_pin ({_q(pg)}) {{", f"{I*3}pg_type : {_q(typ)};", f"{I*3}voltage_name : {_q(pg)};",
              f"{I*2}}}"]
    for p in sorted(c.pins, key=lambda p: p.name):
        L.append(f"{I*2}pin ({_q(p.name)}) {{")
        if p.capacitance is not None:
            L.append(f"{I*3}capacitance : {num(p.capacitance)};")
        if p.direction == "input":
            L.append(f"{I*3}clock : {_q('true' if p.clock else 'false')};")
        L.append(f"{I*3}direction : {_q(p.direction)};")
        if p.fall_capacitance is not None:
            L.append(f"{I*3}fall_capacitance : {num(p.fall_capacitance)};")
        if p.function:
            L.append(f"{I*3}function : {_q(p.function)};")
        for pa in sorted((x for x in c.power if x.pin == p.name), key=PowerArc.key):
            L.append(f"{I*3}internal_power () {{")
            for k in POWER_KINDS:
                if k in pa.tables:
                    L += _table_lines(k, pa.tables[k], I * 4)
            if pa.related_pin:
                L.append(f"{I*4}related_pin : {_q(pa.related_pin)};")
            if pa.when:
                L.append(f"{I*4}when : {_q(pa.when)};")
            L.append(f"{I*3}}}")
        if p.max_capacitance is not None:
            L.append(f"{I*3}max_capacitance : {num(p.max_capacitance)};")
        if p.max_transition is not None:
            L.append(f"{I*3}max_transition : {num(p.max_transition)};")
        if p.direction == "output":
            L.append(f"{I*3}power_down_function : {_q('(!VPWR + VGND)')};")
        L.append(f"{I*3}related_ground_pin : {_q('VGND')};")
        L.append(f"{I*3}related_power_pin : {_q('VPWR')};")
        if p.rise_capacitance is not None:
            L.append(f"{I*3}rise_capacitance : {num(p.rise_capacitance)};")
        for a in sorted((x for x in c.arcs if x.pin == p.name), key=Arc.key):
            L.append(f"{I*3}timing () {{")
            for k in TIMING_KINDS:
                if k in a.tables:
                    L += _table_lines(k, a.tables[k], I * 4)
            L.append(f"{I*4}related_pin : {_q(a.related_pin)};")
            if a.timing_sense:
                L.append(f"{I*4}timing_sense : {_q(a.timing_sense)};")
            L.append(f"{I*4}timing_type : {_q(a.timing_type)};")
            if a.when:
                L.append(f"{I*4}when : {_q(a.when)};")
            L.append(f"{I*3}}}")
        L.append(f"{I*2}}}")
    L.append(f"{I}}}")
    return L


def write(path, lib_name: str, corner: Corner, cells, thresholds=None) -> Path:
    """Write the library to path (only if the text changed) and return the path."""
    return write_text(path, library_text(lib_name, corner, cells, thresholds))


def write_text(path, text: str) -> Path:
    """Write text to path (only if it changed; an interrupted run never leaves half a library)."""
    return files.write(path, text)


def _split(text: str) -> tuple:
    """(header lines with a None where the templates go, {template name: block}, {cell name: block})
    of a library this writer produced."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("library (") or lines[-1] != "}":
        raise ValueError("not a library written by steadydelaycells.views.liberty")
    head, templates, cells = [], {}, {}
    i, n = 1, len(lines) - 1
    while i < n:
        ln = lines[i]
        for kind, store in (("lu_table_template (", templates), ("power_lut_template (", templates),
                            ("cell (", cells)):
            if ln.startswith("    " + kind):
                j = lines.index("    }", i)
                name = ln.split("(", 1)[1].split(")", 1)[0].strip('"')
                store[name] = "\n".join(lines[i:j + 1])
                if store is templates and None not in head:
                    head.append(None)
                i = j + 1
                break
        else:
            if ln or not cells:
                if not cells:
                    head.append(ln)
            i += 1
    while head and head[-1] == "":
        head.pop()
    return head, templates, cells


def merge_texts(lib_name: str, texts) -> str:
    """One library from per-cell libraries of the same corner: the header of the first (it must be
    the same in all), the union of the templates, every cell sorted by name."""
    head0, templates, cells = None, {}, {}
    for t in texts:
        head, tpl, cl = _split(t)
        if head0 is None:
            head0 = head
        elif head != head0:
            raise ValueError("libraries to merge differ in their header (corner, units or thresholds)")
        for k, v in tpl.items():
            if templates.setdefault(k, v) != v:
                raise ValueError(f"template {k} differs between the libraries")
        for k, v in cl.items():
            if k in cells:
                raise ValueError(f"cell {k} is in more than one library")
            cells[k] = v
    if head0 is None:
        raise ValueError("nothing to merge")
    L = [f"library ({_q(lib_name)}) {{"]
    for ln in head0:
        if ln is None:
            L += [templates[k] for k in sorted(templates)]
        else:
            L.append(ln)
    for k in sorted(cells):
        L += ["", cells[k]]
    L.append("}")
    return "\n".join(L) + "\n"


def cell_file_name(cell_name: str, corner_label: str) -> str:
    """One file per cell per corner, e.g. cd_and2_1__tt_025C_1v80.lib."""
    return f"{cell_name}__{corner_label}.lib"
