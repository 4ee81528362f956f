"""The MIM units of cap_array as one ngspice run drew them, group by group.

Every cap_cmim instance carries its own mismatch draw, so a run reads its units by name
(@c.PATH.c1[capacitance]) and sums them by the nets they join. The units are listed from the
run's own netlist, schematic or extracted.

    array_capacitors.py probe PREFIX NETLIST SCRIPT OUTPUT   write the ngspice script that reads them
"""

import re
import sys
from pathlib import Path

UNIT = "cap_cmim"
GROUPS = ("ca", "cf", "vbe", "tp0", "tp1", "tp2", "tp3")


class ArrayError(ValueError):
    pass


def subcircuits(text):
    """{name: (ports, [(instance, nodes, cell)])} of every subcircuit in a netlist, continuations joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    current = None
    for line in joined.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1]
            found[current] = ([field for field in fields[2:] if "=" not in field], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            nodes = [field for field in fields[1:] if "=" not in field]
            found[current][1].append((fields[0].lower(), nodes[:-1], nodes[-1]))
    return found


def array_units(netlist_text, cell="cap_array"):
    """[(path, plus, minus)] of every MIM unit below the cell, in the cell's own node names."""
    cells = subcircuits(netlist_text)
    if cell not in cells:
        raise ArrayError(f"the netlist has no {cell}")
    units = []

    def walk(name, mapping, prefix, depth):
        if depth > 8:
            raise ArrayError(f"{cell} nests too deep at {prefix}")
        for instance, nodes, child in cells[name][1]:
            local = [mapping.get(node, f"{prefix}{node}") for node in nodes]
            if child == UNIT:
                if len(local) != 2:
                    raise ArrayError(f"{prefix}{instance} has {len(local)} nodes")
                units.append((f"{prefix}{instance}", local[0], local[1]))
            elif child in cells:
                ports = cells[child][0]
                if len(ports) != len(local):
                    raise ArrayError(f"{prefix}{instance} gives {len(local)} nodes to {child}'s {len(ports)} ports")
                walk(child, dict(zip(ports, local)), f"{prefix}{instance}.", depth + 1)
            else:
                raise ArrayError(f"{prefix}{instance} is a {child}, which the netlist does not define")

    ports = cells[cell][0]
    walk(cell, {port: port for port in ports}, "", 0)
    if not units:
        raise ArrayError(f"{cell} holds no {UNIT}")
    return units


def probe_script(prefix, units, output):
    """ngspice lines that append 'PATH VALUE' for every unit to output."""
    lines = ["*ng_script", f"echo \"units {len(units)}\" > {output}"]
    for path, _, _ in units:
        lines.append(f"let unit_c = @c.{prefix}.{path}.c1[capacitance]")
        lines.append(f"echo \"{path} $&unit_c\" >> {output}")
    return "\n".join(lines) + "\n"


def read_values(path, units):
    """{path: farads} from a probe's output, with every unit present and positive."""
    path = Path(path)
    if not path.is_file():
        raise ArrayError(f"{path} is missing")
    values = {}
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["units", str(len(units))]:
        raise ArrayError(f"{path} does not start with the count of {len(units)} units")
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != 2:
            raise ArrayError(f"{path}: unreadable line '{line}'")
        try:
            value = float(fields[1])
        except ValueError:
            raise ArrayError(f"{path}: unreadable line '{line}'") from None
        if not value > 0:
            raise ArrayError(f"{path}: {fields[0]} is {value} F")
        values[fields[0]] = value
    missing = [unit for unit, _, _ in units if unit not in values]
    if missing:
        raise ArrayError(f"{path} lacks {len(missing)} units, {missing[0]} first")
    return values


def group_sums(units, values):
    """MIM capacitance from x to each bottom net, in all on x, and CY on y, in farads."""
    sums = {group: 0.0 for group in GROUPS}
    sums.update(total=0.0, cy=0.0)
    for path, plus, minus in units:
        ends = {plus, minus}
        if "x" in ends:
            other = (ends - {"x"}).pop() if len(ends) == 2 else "x"
            sums["total"] += values[path]
            if other in sums:
                sums[other] += values[path]
        elif ends == {"y", "vss"}:
            sums["cy"] += values[path]
    for group in GROUPS + ("total", "cy"):
        if not sums[group] > 0:
            raise ArrayError(f"no unit joins {group}")
    return sums


def main(argv):
    if len(argv) != 5 or argv[0] != "probe":
        raise ArrayError("usage: array_capacitors.py probe PREFIX NETLIST SCRIPT OUTPUT")
    _, prefix, netlist, script, output = argv
    units = array_units(Path(netlist).read_text())
    Path(script).write_text(probe_script(prefix, units, output))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ArrayError, OSError) as error:
        print(f"array_capacitors: {error}", file=sys.stderr)
        sys.exit(1)
