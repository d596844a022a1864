# Macro Liberty view

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# RST_N is checked on its release alone, so it has no fall constraint
CONSTRAINED_EDGES = {"SEL0": ("rise", "fall"), "SEL1": ("rise", "fall"), "GENTLE": ("rise", "fall"),
                     "RST_N": ("rise",)}
CHECKS = ("setup_rising", "hold_rising")
CLOCK = "CLK"


class ViewError(Exception):
    pass


class Group:
    def __init__(self, name, argument, line_number):
        self.name = name
        self.argument = argument
        self.line_number = line_number
        self.children = []

    def groups(self, name):
        return [child for child in self.children if isinstance(child, Group) and child.name == name]

    def attribute(self, name):
        for child in self.children:
            if isinstance(child, str):
                match = SIMPLE.match(child)
                if match and match.group(1) == name:
                    return match.group(2).strip('"')
        return None

    def label(self):
        return f"{self.name}({self.argument}) at line {self.line_number}"


OPEN = re.compile(r"^\s*(\w+)\s*\((.*)\)\s*\{\s*$")
CLOSE = re.compile(r"^\s*\}\s*$")
SIMPLE = re.compile(r"^\s*(\w+)\s*:\s*(.*?)\s*;?\s*$")
VALUES = re.compile(r'^\s*values\s*\(\s*"([^"]*)"\s*\)\s*;\s*$')


def unquote(text):
    return text.strip().strip('"')


def parse_liberty(path):
    """Return the library group of a Liberty file as OpenSTA writes it, one brace a line."""
    if not path.is_file():
        raise ViewError(f"{path} not found")
    top = Group("file", "", 0)
    stack = [top]
    text = re.sub(r"/\*.*?\*/", lambda comment: "\n" * comment.group(0).count("\n"),
                  path.read_text(), flags=re.S)
    for number, line in enumerate(text.splitlines(), start=1):
        opened = OPEN.match(line)
        if opened:
            group = Group(opened.group(1), opened.group(2).strip(), number)
            stack[-1].children.append(group)
            stack.append(group)
        elif CLOSE.match(line):
            if len(stack) == 1:
                raise ViewError(f"{path}:{number}: closing brace with no group open")
            stack.pop()
        elif "{" in line or "}" in line:
            raise ViewError(f"{path}:{number}: unparsed line: {line.strip()}")
        elif line.strip():
            if len(stack) == 1:
                raise ViewError(f"{path}:{number}: text outside the library group: {line.strip()}")
            stack[-1].children.append(line.strip())
    if len(stack) != 1:
        raise ViewError(f"{path}: {stack[-1].label()} is never closed")
    libraries = top.groups("library")
    if len(libraries) != 1 or len(top.children) != 1:
        raise ViewError(f"{path}: expected exactly one library group")
    return libraries[0]


def only_cell(library, path):
    cells = library.groups("cell")
    if len(cells) != 1 or unquote(cells[0].argument) != "polethrow":
        raise ViewError(f"{path}: expected the one cell polethrow")
    return cells[0]


def cell_pins(cell):
    """Return the cell's pins by name, bus members included."""
    pins = {}
    for child in cell.groups("pin"):
        pins[unquote(child.argument)] = child
    for bus in cell.groups("bus"):
        for child in bus.groups("pin"):
            pins[unquote(child.argument)] = child
    return pins


def constraints(pin):
    """Return {(check, edge, related pin): ns} of a pin's timing groups."""
    found = {}
    for timing in pin.groups("timing"):
        check = timing.attribute("timing_type")
        related = timing.attribute("related_pin")
        for edge in ("rise", "fall"):
            for table in timing.groups(f"{edge}_constraint"):
                values = [VALUES.match(line) for line in table.children if isinstance(line, str)]
                values = [match for match in values if match]
                if len(values) != 1:
                    raise ViewError(f"{table.label()}: expected one values line")
                try:
                    figure = float(values[0].group(1))
                except ValueError:
                    raise ViewError(f"{table.label()}: '{values[0].group(1)}' is not a scalar") from None
                found[(check, edge, related)] = figure
    return found


def read_subckt_pins(schematic):
    """Return the pins of polethrow's .subckt line in order."""
    lines = []
    for line in schematic.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == "polethrow":
            return fields[2:]
    raise ViewError(f"{schematic}: no .subckt polethrow line")


def read_port_kinds(layout):
    """Return {pin: (direction, use)} from the port labels of the macro script."""
    match = re.search(r"set port_kinds \{(.*?)\n\}", layout.read_text(), re.S)
    if not match:
        raise ViewError(f"{layout}: no port_kinds table")
    kinds = {name: (direction, use)
             for name, direction, use in re.findall(r"(\w+) \{(\w+) (\w+)\}", match.group(1))}
    if not kinds:
        raise ViewError(f"{layout}: the port_kinds table is empty")
    return kinds


def read_sequencer_ports(layout):
    """Return {sequencer port: macro pin} from the straps that the macro script draws."""
    match = re.search(r"foreach \{port name\} \{(clk [^}]*)\}", layout.read_text())
    if not match:
        raise ViewError(f"{layout}: no strap list from the sequencer's inputs to the pins")
    fields = match.group(1).split()
    if len(fields) % 2:
        raise ViewError(f"{layout}: the sequencer's strap list is not in pairs")
    return dict(zip(fields[0::2], fields[1::2]))


def read_lef_size(lef):
    if not lef.is_file():
        raise ViewError(f"{lef} not found")
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", lef.read_text(), re.M)
    if not match:
        raise ViewError(f"{lef}: no SIZE line")
    return float(match.group(1)), float(match.group(2))


def check_raw(library, cell, pins, sequencer_ports, path):
    """Check that OpenSTA wrote the clock and every expected check."""
    if library.attribute("time_unit") != "1ns":
        raise ViewError(f"{path}: time_unit is {library.attribute('time_unit')}, expected 1ns")
    load_units = [line for line in library.children
                  if isinstance(line, str) and line.startswith("capacitive_load_unit")]
    if load_units != ["capacitive_load_unit (1,pF);"]:
        raise ViewError(f"{path}: expected capacitive_load_unit (1,pF)")
    if library.attribute("nom_voltage") is None:
        raise ViewError(f"{path}: no nom_voltage")
    clock_port = {pin: port for port, pin in sequencer_ports.items()}[CLOCK]
    for port, pin_name in sequencer_ports.items():
        pin = pins.get(port)
        if pin is None:
            raise ViewError(f"{path}: no pin {port} (the macro's {pin_name})")
        if pin.attribute("direction") != "input":
            raise ViewError(f"{path}: {port} is not an input")
        if pin.attribute("capacitance") is None:
            raise ViewError(f"{path}: {port} has no capacitance")
        if pin_name == CLOCK:
            if pin.attribute("clock") != "true":
                raise ViewError(f"{path}: {port} is not a clock pin")
            continue
        found = constraints(pin)
        for check in CHECKS:
            for edge in CONSTRAINED_EDGES[pin_name]:
                if (check, edge, clock_port) not in found:
                    raise ViewError(f"{path}: no {check} {edge}_constraint of {port} against {clock_port}")


def rename_pin(pin, name, sequencer_ports, path):
    """Return a pin's lines under the macro's names, every figure as OpenSTA wrote it."""
    def lines(group, depth):
        header = f"{group.name}({group.argument}) {{"
        if group is pin:
            header = f'pin("{name}") {{'
        text = ["  " * depth + header]
        for child in group.children:
            if isinstance(child, Group):
                text += lines(child, depth + 1)
                continue
            match = SIMPLE.match(child)
            if match and match.group(1) == "related_pin":
                related = unquote(match.group(2))
                if related not in sequencer_ports:
                    raise ViewError(f"{path}: {pin.label()} is related to {related}, which is no macro pin")
                child = f'related_pin : "{sequencer_ports[related]}";'
            text.append("  " * (depth + 1) + child)
        if group is pin:
            text.append("  " * (depth + 1) + "related_power_pin : VDD;")
            text.append("  " * (depth + 1) + "related_ground_pin : VSS;")
        text.append("  " * depth + "}")
        return text
    return lines(pin, 2)


def header(corner, kit_liberty):
    return f"""/*
 * polethrow digital pins at the {corner} corner ({kit_liberty})
 *
 * OpenSTA's write_timing_model wrote the timing arcs from the routed sequencer (6_final.v and
 * 6_final.spef) under flow/constraint.sdc. The sequencer's inputs are renamed to the macro's
 * pins, its outputs are inner nets of the macro and are left out, and every timing figure is
 * OpenSTA's.
 *
 * The macro's straps from the pins to the sequencer are not in the flow's SPEF, so their wire
 * delay and capacitance are missing from every figure in this view.
 *
 * OpenSTA sets the on-chip variation derate of flow/constraint.sdc aside when it writes the
 * model. The checks are scalars at the input slew of the driving cell that the constraint sets.
 * RST_N's setup and hold are the flip-flops' recovery and removal checks on the reset's release.
 *
 * The setup and hold figures apply at the CLK pin under a propagated clock. CLK's clock tree
 * path arcs are the insertion delay to the flip-flops. OpenSTA applies them as well when the
 * clock is ideal, which times the flip-flops as if the clock reached them at the ideal edge.
 * CLK has no minimum period or pulse width here because OpenSTA's model writer gives none.
 *
 * ANT, RF1 to RF4 and IREF carry no timing. They stand in the cell with the direction that the
 * LEF gives them because an integrator's tools expect every LEF pin in the Liberty cell. VDD and
 * VSS are pg_pins. The area is the macro's outline from the LEF.
 */"""


def write_view(arguments):
    raw = Path(arguments.raw)
    library = parse_liberty(raw)
    cell = only_cell(library, raw)
    pins = cell_pins(cell)

    # Read the macro's pins and the sequencer's straps to them
    subckt_pins = read_subckt_pins(Path(arguments.schematic))
    kinds = read_port_kinds(Path(arguments.layout))
    sequencer_ports = read_sequencer_ports(Path(arguments.layout))
    for name in subckt_pins:
        if name not in kinds:
            raise ViewError(f"{arguments.layout}: no port kind for {name}")
    for name in sequencer_ports.values():
        if name not in subckt_pins:
            raise ViewError(f"{arguments.layout}: the sequencer's strap to {name} reaches no .subckt pin")
    if set(CONSTRAINED_EDGES) | {CLOCK} != set(sequencer_ports.values()):
        raise ViewError(f"{arguments.layout}: the sequencer reaches {sorted(sequencer_ports.values())}, "
                        f"expected {sorted(set(CONSTRAINED_EDGES) | {CLOCK})}")
    width, height = read_lef_size(Path(arguments.lef))
    print(f"liberty: {arguments.corner} macro pins {' '.join(subckt_pins)}")

    # Check what OpenSTA wrote
    check_raw(library, cell, pins, sequencer_ports, raw)
    voltage = library.attribute("nom_voltage")
    print(f"liberty: {arguments.corner} every setup and hold arc is present in {raw}")

    # Library level: the supplies' voltages, no bus types and no template of the dropped outputs
    kept = [pins[port] for port in sequencer_ports]
    text = [header(arguments.corner, arguments.kit_liberty), f"library({library.argument}) {{"]
    for child in library.children:
        if isinstance(child, str):
            text.append("  " + child)
        elif child.name == "cell":
            if child is not library.children[-1]:
                raise ViewError(f"{raw}: the library holds more after its cell")
            text.append(f'  voltage_map("VDD", {voltage});')
            text.append('  voltage_map("VSS", 0.0);')
        elif child.name == "lu_table_template" and not any(uses(pin, child.argument) for pin in kept):
            continue
        elif child.name != "type":
            text += ["  " + line for line in group_lines(child)]

    # Cell level: the macro's outline, then its pins in the .subckt order
    text.append('  cell("polethrow") {')
    text.append(f"    area : {width * height:.3f};")
    for child in cell.children:
        if isinstance(child, str) and SIMPLE.match(child) and SIMPLE.match(child).group(1) != "area":
            text.append("    " + child)
    digital = {pin: port for port, pin in sequencer_ports.items()}
    for name in subckt_pins:
        direction, use = kinds[name]
        if use in ("power", "ground"):
            text += [f'    pg_pin("{name}") {{', f'      voltage_name : "{name}";',
                     f"      pg_type : primary_{use};", "    }"]
    for name in subckt_pins:
        direction, use = kinds[name]
        if name in digital:
            text += rename_pin(pins[digital[name]], name, sequencer_ports, raw)
        elif use not in ("power", "ground"):
            text += [f'    pin("{name}") {{', f"      direction : {direction};",
                     "      related_power_pin : VDD;", "      related_ground_pin : VSS;", "    }"]
    text += ["  }", "}"]

    # Write the view and read it back
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(text) + "\n")
    written = parse_liberty(output)
    written_pins = cell_pins(only_cell(written, output))
    pg_pins = [unquote(group.argument) for group in only_cell(written, output).groups("pg_pin")]
    if sorted(list(written_pins) + pg_pins) != sorted(subckt_pins):
        raise ViewError(f"{output}: its pins differ from the .subckt line")
    print(f"liberty: {arguments.corner} wrote {output}")


def uses(group, template):
    """Tell whether a group or any group inside it names a table template."""
    return any(isinstance(child, Group) and (child.argument == template or uses(child, template))
               for child in group.children)


def group_lines(group):
    text = [f"{group.name}({group.argument}) {{"]
    for child in group.children:
        if isinstance(child, Group):
            text += ["  " + line for line in group_lines(child)]
        else:
            text.append("  " + child)
    return text + ["}"]


def summary(arguments):
    """Print each input's setup and hold and each pin's capacitance from the written views."""
    rows = []
    for name in arguments.views:
        path = Path(name)
        library = parse_liberty(path)
        corner = library.argument.removeprefix("polethrow_")
        pins = cell_pins(only_cell(library, path))
        for pin_name, edges in CONSTRAINED_EDGES.items():
            found = constraints(pins[pin_name])
            figures = []
            for check in CHECKS:
                for edge in ("rise", "fall"):
                    value = found.get((check, edge, CLOCK))
                    if edge in edges and value is None:
                        raise ViewError(f"{path}: no {check} {edge}_constraint of {pin_name}")
                    figures.append("-" if value is None else f"{value:.3f}")
            capacitance = float(pins[pin_name].attribute("capacitance")) * 1000
            rows.append([pin_name, corner, *figures, f"{capacitance:.1f}"])
        capacitance = float(pins[CLOCK].attribute("capacitance")) * 1000
        rows.append([CLOCK, corner, "-", "-", "-", "-", f"{capacitance:.1f}"])
    titles = ["pin", "corner", "setup rise", "setup fall", "hold rise", "hold fall", "cap fF"]
    widths = [max(len(row[column]) for row in rows + [titles]) for column in range(len(titles))]
    print("liberty: setup and hold against CLK rising in ns, from the written views")
    for row in [titles] + rows:
        print("liberty:   " + "  ".join(field.rjust(width) for field, width in zip(row, widths)))


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("write")
    write.add_argument("--raw", required=True)
    write.add_argument("--output", required=True)
    write.add_argument("--corner", required=True)
    write.add_argument("--kit-liberty", required=True)
    write.add_argument("--schematic", default=str(ROOT / "circuits" / "polethrow.sp"))
    write.add_argument("--layout", default=str(ROOT / "layout" / "polethrow.tcl"))
    write.add_argument("--lef", default=str(ROOT / "build" / "layout" / "polethrow.lef"))
    report = commands.add_parser("summary")
    report.add_argument("views", nargs="+")
    arguments = parser.parse_args()
    try:
        if arguments.command == "write":
            write_view(arguments)
        else:
            summary(arguments)
    except (ViewError, OSError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
