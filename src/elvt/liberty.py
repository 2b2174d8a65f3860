import re
from dataclasses import dataclass, field
from pathlib import Path

PG_PINS = (
    ("VGND", "primary_ground", "VNB"),
    ("VNB", "pwell", None),
    ("VPB", "nwell", None),
    ("VPWR", "primary_power", "VPB"),
)
TEMPLATE = re.compile(r'\("(elvt_(?:delay|energy)_(\d+)x(\d+))"\)')


@dataclass
class CellModel:
    name: str
    area: float
    inputs: list
    output: str
    function: str
    leakage: list  # StateLeakage, watts
    arcs: list  # ArcTables, library units
    capacitance: dict = field(default_factory=dict)  # pin -> (rise, fall), library units


def number(value: float) -> str:
    return f"{value:.6g}"


def index(values) -> str:
    return ", ".join(number(value) for value in values)


def table(name: str, kind: str, arc, values, indent: str) -> list[str]:
    rows = len(arc.slews)
    columns = len(arc.loads)
    lines = [f'{indent}{name} ("elvt_{kind}_{rows}x{columns}") {{',
             f'{indent}    index_1 ("{index(arc.slews)}");',
             f'{indent}    index_2 ("{index(arc.loads)}");',
             f'{indent}    values ( \\']
    for row_number, row in enumerate(values):
        end = ", \\" if row_number < rows - 1 else " \\"
        lines.append(f'{indent}        "{index(row)}"{end}')
    lines += [f"{indent}    );", f"{indent}}}"]
    return lines


def write_cell(model: CellModel, header) -> str:
    scale = header.leakage_power_watts
    lines = [f'cell ("{model.name}") {{', f"    area : {number(model.area)};"]
    mean = sum(state.total for state in model.leakage) / len(model.leakage)
    lines.append(f"    cell_leakage_power : {number(mean / scale)};")
    # one group a state on VPWR, holding the n-well's share too: the library's tap cells tie VPB to VPWR,
    # and OpenSTA 3.1 leaves out a group whose related_pg_pin is an nwell pin (tests/test_sta.py)
    for state in model.leakage:
        if state.total > 0:
            lines += ["    leakage_power () {",
                      f'        when : "{state.when}";',
                      '        related_pg_pin : "VPWR";',
                      f"        value : {number(state.total / scale)};",
                      "    }"]
    for pin, kind, bias in PG_PINS:
        lines += [f'    pg_pin ("{pin}") {{', f'        voltage_name : "{pin}";', f"        pg_type : {kind};"]
        if bias:
            lines.append(f'        related_bias_pin : "{bias}";')
        lines.append("    }")
    for pin in model.inputs:
        rise, fall = model.capacitance[pin]
        lines += [f'    pin ("{pin}") {{',
                  "        direction : input;",
                  f"        capacitance : {number((rise + fall) / 2)};",
                  f"        rise_capacitance : {number(rise)};",
                  f"        fall_capacitance : {number(fall)};",
                  '        related_power_pin : "VPWR";',
                  '        related_ground_pin : "VGND";',
                  "    }"]
    lines += [f'    pin ("{model.output}") {{',
              "        direction : output;",
              f'        function : "{model.function}";',
              '        related_power_pin : "VPWR";',
              '        related_ground_pin : "VGND";',
              f"        max_capacitance : {number(max(arc.loads[-1] for arc in model.arcs))};"]
    for arc in model.arcs:
        lines += ["        timing () {", f'            related_pin : "{arc.pin}";',
                  f"            timing_sense : {arc.sense};", "            timing_type : combinational;"]
        if arc.when:
            lines += [f'            when : "{arc.when}";', f'            sdf_cond : "{arc.when}";']
        for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            lines += table(name, "delay", arc, arc.tables[name], "            ")
        lines.append("        }")
    for arc in model.arcs:
        lines += ["        internal_power () {", f'            related_pin : "{arc.pin}";']
        if arc.when:
            lines.append(f'            when : "{arc.when}";')
        for name in ("rise_power", "fall_power"):
            lines += table(name, "energy", arc, arc.tables[name], "            ")
        lines.append("        }")
    lines += ["    }", "}"]
    return "\n".join(lines) + "\n"


def write_header(header, name: str, cell_texts: list[str]) -> str:
    """The library group's opening, with the units, thresholds and operating condition read from the kit."""
    condition = header.operating_conditions
    lines = [f'library ("{name}") {{',
             '    technology ("cmos");',
             f"    delay_model : {header.delay_model};",
             f'    time_unit : "{header.time_unit}";',
             f'    voltage_unit : "{header.voltage_unit}";',
             f'    current_unit : "{header.current_unit}";',
             f'    leakage_power_unit : "{header.leakage_power_unit}";',
             f'    pulling_resistance_unit : "{header.pulling_resistance_unit}";',
             f"    capacitive_load_unit ({number(header.capacitive_load_unit[0])}, {header.capacitive_load_unit[1]});",
             f"    nom_process : {number(header.nom_process)};",
             f"    nom_voltage : {number(header.nom_voltage)};",
             f"    nom_temperature : {number(header.nom_temperature)};",
             f'    operating_conditions ("{condition}") {{',
             f"        process : {number(header.process)};",
             f"        voltage : {number(header.voltage)};",
             f"        temperature : {number(header.temperature)};",
             "    }",
             f'    default_operating_conditions : "{condition}";']
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall", "slew_derate_from_library"):
        lines.append(f"    {key} : {number(getattr(header, key))};")
    for pin, _, _ in PG_PINS:
        lines.append(f'    voltage_map ("{pin}", {number(header.voltage_map[pin])});')
    templates = sorted({match.group(1, 2, 3) for text in cell_texts for match in TEMPLATE.finditer(text)})
    for template, rows, columns in templates:
        if template.startswith("elvt_delay"):
            variables = ("input_net_transition", "total_output_net_capacitance")
            group = "lu_table_template"
        else:
            variables = ("input_transition_time", "total_output_net_capacitance")
            group = "power_lut_template"
        lines += [f'    {group} ("{template}") {{',
                  f"        variable_1 : {variables[0]};",
                  f"        variable_2 : {variables[1]};",
                  f'        index_1 ("{index(range(1, int(rows) + 1))}");',
                  f'        index_2 ("{index(range(1, int(columns) + 1))}");',
                  "    }"]
    return "\n".join(lines) + "\n"


GENERATED = "/* Generated by elvt merge from its own ngspice runs and the kit's header; make lib remakes it. */\n"


def merge(header_text: str, cell_texts: list[str]) -> str:
    body = "".join("\n" + "\n".join("    " + line if line else line for line in text.splitlines()) + "\n"
                   for text in cell_texts)
    return GENERATED + header_text + body + "}\n"


def merge_files(header, name: str, cell_files: list[Path]) -> str:
    texts = [Path(path).read_text() for path in sorted(cell_files)]
    if not texts:
        raise ValueError(f"no cell files to merge into {name}")
    return merge(write_header(header, name, texts), texts)


class LibertyError(Exception):
    pass


def group_body(text: str, start: int, origin: str) -> tuple[str, int]:
    """The text inside the braces that open at or after start, and the index past the closing brace."""
    opening = text.index("{", start)
    depth = 0
    for position in range(opening, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:position], position + 1
    raise LibertyError(f"{origin}: unbalanced braces in the group at offset {start}")


def groups(text: str, kind: str, origin: str) -> list[tuple[str, str]]:
    """Every top-level group of a kind in text, as (its argument, its body)."""
    found = []
    pattern = re.compile(r"\b" + re.escape(kind) + r'\s*\(\s*"?([^")]*)"?\s*\)\s*\{')
    position = 0
    while True:
        match = pattern.search(text, position)
        if not match:
            return found
        body, position = group_body(text, match.start(), origin)
        found.append((match.group(1), body))


def attribute(body: str, key: str, origin: str) -> str | None:
    values = re.findall(r"\b" + re.escape(key) + r'\s*:\s*("[^"]*"|[^;]*);', body)
    if len(values) > 1:
        raise LibertyError(f"{origin}: {key} is given {len(values)} times")
    return values[0].strip().strip('"') if values else None


@dataclass
class CellLeakage:
    name: str
    inputs: list
    groups: list  # (when, related_pg_pin, watts)
    cell_leakage: float  # watts


def read_cell_leakage(path: Path, cell: str) -> CellLeakage:
    origin = str(path)
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"{origin}: {error.strerror}") from None
    unit = attribute(text[:text.find("cell (") if "cell (" in text else len(text)], "leakage_power_unit", origin)
    match = re.fullmatch(r"(\d+\.?\d*|\.\d+)?\s*([munpf]?)W", unit or "")
    if not match:
        raise LibertyError(f"{origin}: leakage_power_unit {unit!r} does not parse")
    scale = float(match.group(1) or 1) * {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[match.group(2)]
    cells = [body for name, body in groups(text, "cell", origin) if name == cell]
    if len(cells) != 1:
        raise LibertyError(f"{origin}: cell {cell} is there {len(cells)} times")
    body = cells[0]
    inputs = [name for name, pin in groups(body, "pin", origin)
              if attribute(pin, "direction", f"{origin}: {cell}/{name}") == "input"]
    found = []
    for _, group in groups(body, "leakage_power", origin):
        when = attribute(group, "when", f"{origin}: {cell}")
        pin = attribute(group, "related_pg_pin", f"{origin}: {cell}")
        value = attribute(group, "value", f"{origin}: {cell}")
        if when is None or pin is None or value is None:
            lacking = ", ".join(key for key, found in (("when", when), ("related_pg_pin", pin), ("value", value))
                                if found is None)
            raise LibertyError(f"{origin}: {cell} state {when or '(no when)'}: a leakage_power group lacks {lacking}")
        try:
            found.append((when, pin, float(value) * scale))
        except ValueError:
            raise LibertyError(f"{origin}: {cell} state {when} pin {pin}: value {value!r} does not parse") from None
    total = attribute(body, "cell_leakage_power", f"{origin}: {cell}")
    try:
        cell_leakage = float(total) * scale
    except (TypeError, ValueError):
        raise LibertyError(f"{origin}: {cell}: cell_leakage_power {total!r} does not parse") from None
    return CellLeakage(cell, inputs, found, cell_leakage)
