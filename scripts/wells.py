# =============================================================================
# wells.py  N-well to substrate capacitance of a drawn cell
# =============================================================================
"""Usage: $PYTHON_EXE scripts/wells.py LAYOUT.gds TOP NETLIST.spice TEMP

Prints one line a merged n-well of TOP and one a net:

    well INDEX NET AREA_UM2 PERIMETER_UM CAPACITANCE_FF
    net NET CAPACITANCE_FF

The kit's extraction rules carry no n-well to substrate capacitance. The only
plain n-well to p-substrate junction that the kit models is dsub_2kv_mod of
its ESD diodes (sg13g2_esd.lib), whose area and perimeter are those of the
NWell drawn in the cell diodevdd_2kv. Its fit has an area term only, so each
well takes the larger of two readings: the fit's capacitance per area, or
the same cell's capacitance per length of well edge. The capacitance is taken
at zero reverse voltage, its largest, with the kit model's temperature law.
Each well is named after the bulk net that NETLIST gives its transistors.
"""
import math
import os
import re
import sys

import klayout.db as db

from layout_rules import RuleError, load_cell

# -----------------------------------------------------------------------------
# Kit layers and constants
# -----------------------------------------------------------------------------
ACTIV   = (1, 0)
GATPOLY = (5, 0)
NWELL   = (31, 0)

MODEL = "dsub_2kv_mod"
CELL  = "diodevdd_2kv"

BOLTZMANN = 1.38064852e-23   # as ngspice's diode model
CHARGE    = 1.6021766208e-19
REFERENCE = 300.15           # K
ZERO      = 273.15


class WellError(Exception):
    pass


# -----------------------------------------------------------------------------
# Junction data
# -----------------------------------------------------------------------------
def esd_library():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise WellError("PDK_ROOT is not set")
    return os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "models",
                        "sg13g2_esd.lib")


def spice_number(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnumk]?)[a-z]*", word.lower())
    if not match:
        raise WellError(f"not a number: {word!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def junction(path):
    """Capacitance per um2 and per um at 27 C, grading and potential."""
    try:
        text = open(path).read()
    except OSError as error:
        raise WellError(f"cannot read the kit's ESD models: {error}")
    model = re.search(r"^\.model\s+" + MODEL + r"\s+d\s*\((.*?)\)", text, re.I | re.M)
    if not model:
        raise WellError(f"{path} has no model {MODEL}")
    values = {}
    for name, word in re.findall(r"(\w+)\s*=\s*(\S+)", model.group(1)):
        values[name.lower()] = spice_number(word)
    for name in ("cj", "vj"):
        if name not in values:
            raise WellError(f"{MODEL} gives no {name}")
    if values.get("cjsw", 0.0) != 0.0:
        raise WellError(f"{MODEL} now has a perimeter term, which this script does not read")
    cell = re.search(r"^\.subckt\s+" + CELL + r"\b.*?\n\.param\s+([^\n]*)", text, re.I | re.M | re.S)
    if not cell:
        raise WellError(f"{path} has no cell {CELL} with its .param line")
    sizes = dict((name.lower(), spice_number(word))
                 for name, word in re.findall(r"(\w+)\s*=\s*(\S+)", cell.group(1)))
    if "sub_a" not in sizes or "sub_p" not in sizes:
        raise WellError(f"{CELL} gives no sub_A and sub_P")
    # The cells give area in um2, so cj is in F per um2
    area = values["cj"]
    return {
        "area": area,
        "edge": area * sizes["sub_a"] / sizes["sub_p"],
        "grading": values.get("m", 0.5),
        "potential": values["vj"],
        "nominal": values.get("tnom", 27.0) + ZERO,
    }


def gap(kelvin):
    return 1.16 - 7.02e-4 * kelvin * kelvin / (kelvin + 1108.0)


def potential_factor(kelvin):
    """pbfact of ngspice's diode temperature update."""
    thermal = BOLTZMANN * kelvin / CHARGE
    argument = -gap(kelvin) / (2 * BOLTZMANN * kelvin) + 1.1150877 / (BOLTZMANN * 2 * REFERENCE)
    return -2 * thermal * (1.5 * math.log(kelvin / REFERENCE) + CHARGE * argument)


def scale_at(data, celsius, reverse=0.0):
    """Capacitance at the temperature and reverse voltage over that at 27 C and 0 V."""
    kelvin = celsius + ZERO
    nominal = data["nominal"]
    grading = data["grading"]
    potential = data["potential"]
    bulk = (potential - potential_factor(nominal)) / (nominal / REFERENCE)
    old = (potential - bulk) / bulk
    base = 1.0 / (1 + grading * (400e-6 * (nominal - REFERENCE) - old))
    hot = potential_factor(kelvin) + kelvin / REFERENCE * bulk
    new = (hot - bulk) / bulk
    capacitance = base * (1 + grading * (400e-6 * (kelvin - REFERENCE) - new))
    return capacitance / (1 + reverse / hot) ** grading


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------
def bulk_nets(path):
    """Bulk nets of the PMOS of each (width, length) in um."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise WellError(f"cannot read the netlist: {error}")
    found = {}
    for line in lines:
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[5] != "sg13_lv_pmos":
            continue
        sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in sizes or "l" not in sizes:
            raise WellError(f"a PMOS without w and l: {line!r}")
        key = (round(spice_number(sizes["w"]) * 1e6, 3), round(spice_number(sizes["l"]) * 1e6, 3))
        found.setdefault(key, set()).add(words[4])
    if not found:
        raise WellError(f"{path} holds no sg13_lv_pmos")
    return found


# -----------------------------------------------------------------------------
# Wells
# -----------------------------------------------------------------------------
def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def wells(gds_path, top_name, nets):
    """Index, net, area in um2 and perimeter in um of each merged n-well."""
    try:
        layout, cell = load_cell(gds_path, top_name)
    except RuleError as error:
        raise WellError(str(error))
    dbu = layout.dbu
    gates = region(layout, cell, GATPOLY) & region(layout, cell, ACTIV)
    found = []
    merged = region(layout, cell, NWELL)
    if merged.is_empty():
        raise WellError(f"{top_name} has no n-well")
    ordered = sorted(merged.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    for index, polygon in enumerate(ordered, 1):
        names = set()
        for gate in (gates & db.Region(polygon)).each():
            box = gate.bbox()
            width, height = round(box.width() * dbu, 3), round(box.height() * dbu, 3)
            matches = [nets[key] for key in ((height, width), (width, height)) if key in nets]
            if not matches:
                raise WellError(f"well {index}: a gate of {width} by {height} um matches no PMOS of the netlist")
            names |= set.union(*matches)
        if not names:
            raise WellError(f"well {index} holds no transistor to name its net")
        if len(names) > 1:
            raise WellError(f"well {index} holds transistors of bulk nets {', '.join(sorted(names))}")
        found.append((index, names.pop(), polygon.area() * dbu * dbu, polygon.perimeter() * dbu))
    return found


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------
def main(arguments):
    if len(arguments) != 4:
        raise WellError("usage: wells.py LAYOUT.gds TOP NETLIST.spice TEMP")
    gds_path, top_name, netlist, temperature = arguments
    try:
        celsius = float(temperature)
    except ValueError:
        raise WellError(f"temperature is not a number: {temperature!r}")
    data = junction(esd_library())
    scale = scale_at(data, celsius)
    totals = {}
    for index, net, area, perimeter in wells(gds_path, top_name, bulk_nets(netlist)):
        capacitance = max(area * data["area"], perimeter * data["edge"]) * scale
        totals[net] = totals.get(net, 0.0) + capacitance
        print(f"well {index} {net} {area:.3f} {perimeter:.3f} {capacitance * 1e15:.3f}")
    for net in sorted(totals):
        print(f"net {net} {totals[net] * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except WellError as error:
        print(f"wells: {error}", file=sys.stderr)
        sys.exit(1)
