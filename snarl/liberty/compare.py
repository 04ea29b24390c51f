"""Our cells against their kit counterparts at one table point, as a reStructuredText table.

Usage: python3 -m snarl.liberty.compare [--ratios] OURS.lib KIT.lib

Both files must be at the same voltage and temperature. Every figure is read at input
slew 0.0966 ns and load 0.0234 pF times the drive, a point of both grids, so no figure
is interpolated. Arcs and internal power are the groups without `when`.
"""

import sys
from dataclasses import dataclass

from snarl.liberty.read import (Group, LibertyError, arc_without_when, find_cell, leakage_power,
                                pin_capacitance, read_liberty, table)

SLEW = 0.0966
LOAD = 0.0234
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1pW"}

# our cell, kit cell, drive, (our input, our output, kit input, kit output) per arc
PAIRS = (
    *((f"snarl_inv_{drive}", f"sg13g2_inv_{drive}", drive, (("A", "Y", "A", "Y"),))
      for drive in (1, 2, 4, 8)),
    *((f"snarl_buf_{drive}", f"sg13g2_buf_{drive}", drive, (("A", "X", "A", "X"),))
      for drive in (1, 2, 4, 8)),
    ("snarl_dxor2_1", "sg13g2_xor2_1", 1, (("A", "Z", "A", "X"), ("B", "Z", "B", "X"))),
)


@dataclass
class Row:
    cell: str
    kit_cell: str
    arc: str
    kit_arc: str
    figure: str
    unit: str
    ours: float
    kit: float

    @property
    def ratio(self):
        if self.kit == 0:
            what = f"{self.figure} of {self.kit_arc}" if self.kit_arc else self.figure
            raise LibertyError(f"{self.kit_cell}: {what} is zero, so it has no ratio")
        return self.ours / self.kit


def check_units(library: Group):
    found = {name: library.attributes.get(name) for name in UNITS}
    load = library.complex.get("capacitive_load_unit")
    found["capacitive_load_unit"] = ",".join(load[0]).lower() if load else None
    for name, unit in {**UNITS, "capacitive_load_unit": "1,pf"}.items():
        if found[name] != unit:
            raise LibertyError(f"{library.source}: {name} must be {unit}, found {found[name]}")


def check_corner(ours: Group, kit: Group):
    for name in ("nom_voltage", "nom_temperature"):
        if ours.number(name) != kit.number(name):
            raise LibertyError(f"{name} is {ours.number(name):g} in {ours.args[0]} "
                               f"but {kit.number(name):g} in {kit.args[0]}")


def arc_figures(cell: Group, source: str, target: str, drive: int) -> dict:
    """Figures of one arc in ns, fF and fJ. Internal power is in pJ, from 1 V and 1 pF."""
    load = LOAD * drive
    timing = arc_without_when(cell, target, source)
    figures = {name: (table(timing, name).at(SLEW, load), "ns") for name in TIMING}
    power = arc_without_when(cell, target, source, "internal_power")
    energy = sum(table(power, name).at(SLEW, load) for name in ("rise_power", "fall_power")) / 2
    figures["energy per transition"] = (energy * 1000, "fJ")
    figures[f"capacitance of {source}"] = (pin_capacitance(cell, source) * 1000, "fF")
    return figures


def compare(ours: Group, kit: Group, pairs=PAIRS) -> list[Row]:
    check_units(ours)
    check_units(kit)
    check_corner(ours, kit)
    rows = []
    for name, kit_name, drive, arcs in pairs:
        cell, kit_cell = find_cell(ours, name), find_cell(kit, kit_name)
        for source, target, kit_source, kit_target in arcs:
            arc, kit_arc = f"{source} -> {target}", f"{kit_source} -> {kit_target}"
            mine = arc_figures(cell, source, target, drive)
            theirs = arc_figures(kit_cell, kit_source, kit_target, drive)
            for (figure, (value, unit)), (kit_value, _) in zip(mine.items(), theirs.values()):
                rows.append(Row(name, kit_name, arc, kit_arc, figure, unit, value, kit_value))
        rows.append(Row(name, kit_name, "", "", "cell_leakage_power", "pW",
                        leakage_power(cell), leakage_power(kit_cell)))
    return rows


def render(rows: list[Row]) -> str:
    header = ("Cell", "Kit cell", "Arc", "Kit arc", "Figure", "Ours", "Kit", "Ours/kit")
    lines = [
        f".. list-table:: Our cells against the kit at input slew {SLEW:g} ns "
        f"and load {LOAD:g} pF times the drive",
        "   :header-rows: 1",
        "",
    ]
    body = [(row.cell, row.kit_cell, row.arc, row.kit_arc, row.figure,
             f"{row.ours:.4g} {row.unit}", f"{row.kit:.4g} {row.unit}", f"{row.ratio:.3f}")
            for row in rows]
    for entries in (header, *body):
        lines.append(f"   * - {entries[0]}")
        lines += [f"     - {entry}".rstrip() for entry in entries[1:]]
    return "\n".join(lines) + "\n"


RATIO_COLUMNS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                 "energy per transition", "capacitance", "cell_leakage_power")


def render_ratios(rows: list[Row]) -> str:
    """One line per arc with the ratios only; the cell's leakage goes on each of its arcs."""
    leakage = {row.cell: row for row in rows if row.figure == "cell_leakage_power"}
    arcs = {}
    for row in rows:
        if row.arc:
            figure = "capacitance" if row.figure.startswith("capacitance of") else row.figure
            arcs.setdefault((row.cell, row.kit_cell, row.arc), {})[figure] = row
    header = ("Cell", "Kit cell", "Arc", "Delay rise", "Delay fall", "Slew rise", "Slew fall",
              "Energy", "Input cap.", "Leakage")
    lines = [
        f".. list-table:: Ours over the kit's at input slew {SLEW:g} ns and load {LOAD:g} pF "
        "times the drive",
        "   :header-rows: 1",
        "",
    ]
    body = []
    for (cell, kit_cell, arc), figures in arcs.items():
        figures["cell_leakage_power"] = leakage[cell]
        missing = [name for name in RATIO_COLUMNS if name not in figures]
        if missing:
            raise LibertyError(f"{cell}: {arc} has no {missing[0]}")
        body.append((cell, kit_cell, arc, *(f"{figures[name].ratio:.2f}" for name in RATIO_COLUMNS)))
    for entries in (header, *body):
        lines.append(f"   * - {entries[0]}")
        lines += [f"     - {entry}".rstrip() for entry in entries[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    ratios = "--ratios" in argv
    argv = [arg for arg in argv if arg != "--ratios"]
    if len(argv) != 2:
        print("usage: python3 -m snarl.liberty.compare [--ratios] OURS.lib KIT.lib", file=sys.stderr)
        return 2
    try:
        rows = compare(read_liberty(argv[0]), read_liberty(argv[1]))
        text = render_ratios(rows) if ratios else render(rows)
    except LibertyError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
