# =============================================================================
# wells_test.py  Known answers for the n-well capacitance script
# =============================================================================

import os
import subprocess
import sys
import tempfile

import klayout.db as db

HERE   = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "..", "scripts", "wells.py")
TOP    = "top"

ACTIV   = (1, 0)
GATPOLY = (5, 0)
NWELL   = (31, 0)

# Kit junction data, typed in from sg13g2_esd.lib: dsub_2kv_mod cj in F per
# um2, and the NWell of diodevdd_2kv, 224.9559 um2 and 81.12 um
AREA = 99.77e-18
EDGE = AREA * 224.9559 / 81.12

# Capacitance over that at 27 C, from ngspice 45 on the kit's model at 0 V
AT_COLD = 7.878438e-15 / 9.977e-15
AT_HOT  = 1.185328e-14 / 9.977e-15

TOLERANCE = 1e-3          # relative

NETLIST = """* two bulk nets
.subckt top a b tail vdda vssa
X1 a a tail tail sg13_lv_pmos w=4u l=0.3u
X2 b b vdda vdda sg13_lv_pmos w=2u l=0.13u
X3 a b vssa vssa sg13_lv_nmos w=4u l=0.3u
.ends top
"""


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------
class Drawing:
    """A one-cell layout drawn in um, written to a temporary GDS."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))
        return self

    def gate(self, x, y, width, length):
        """A vertical finger: poly length along x, width along y."""
        self.box(ACTIV, x - 0.5, y, x + length + 0.5, y + width)
        return self.box(GATPOLY, x, y - 0.2, x + length, y + width + 0.2)

    def well(self, left, bottom, right, top):
        return self.box(NWELL, left, bottom, right, top)

    def write(self, folder, name):
        path = os.path.join(folder, name + ".gds")
        self.layout.write(path)
        return path


# -----------------------------------------------------------------------------
# Cases: name, drawing, temperature, lines expected as (net, area, perimeter, fF)
# -----------------------------------------------------------------------------
def narrow():
    """20 by 5 um: 100 um2 and 50 um of edge, so the edge reading wins."""
    return Drawing().well(0, 0, 20, 5).gate(1, 0.5, 4, 0.3)


def square():
    """20 by 20 um: 400 um2 and 80 um of edge, so the area reading wins."""
    return Drawing().well(0, 0, 20, 20).gate(5, 5, 4, 0.3)


def two_nets(tail_first):
    """A tail well and a vdda well, the tail one drawn lower or higher."""
    drawing = Drawing()
    low, high = (0, 30) if tail_first else (30, 0)
    drawing.well(0, low, 20, low + 20).gate(5, low + 5, 4, 0.3)
    return drawing.well(0, high, 20, high + 5).gate(1, high + 0.5, 2, 0.13)


def capacitance(area, perimeter, scale=1.0):
    return max(area * AREA, perimeter * EDGE) * scale * 1e15


CASES = [
    ("narrow",        narrow,                     27, [("tail", 100, 50, capacitance(100, 50))]),
    ("square",        square,                     27, [("tail", 400, 80, capacitance(400, 80))]),
    ("square-cold",   square,                    -40, [("tail", 400, 80, capacitance(400, 80, AT_COLD))]),
    ("square-hot",    square,                     85, [("tail", 400, 80, capacitance(400, 80, AT_HOT))]),
    ("tail-low",      lambda: two_nets(True),     27, [("tail", 400, 80, capacitance(400, 80)),
                                                       ("vdda", 100, 50, capacitance(100, 50))]),
    ("tail-high",     lambda: two_nets(False),    27, [("vdda", 100, 50, capacitance(100, 50)),
                                                       ("tail", 400, 80, capacitance(400, 80))]),
]


# -----------------------------------------------------------------------------
# Runner
# -----------------------------------------------------------------------------
def run(arguments, environment=None):
    return subprocess.run([sys.executable, SCRIPT] + arguments, capture_output=True,
                          text=True, env=environment, timeout=120)


def close(value, expected):
    return abs(value - expected) <= TOLERANCE * abs(expected) + 0.002


def check_case(folder, name, builder, temperature, expected, netlist):
    result = run([builder().write(folder, name), TOP, netlist, str(temperature)])
    if result.returncode != 0:
        return f"exit {result.returncode}: {result.stderr.strip()}"
    wells = [line.split() for line in result.stdout.splitlines() if line.startswith("well ")]
    nets = dict((line.split()[1], float(line.split()[2]))
                for line in result.stdout.splitlines() if line.startswith("net "))
    if len(wells) != len(expected):
        return f"{len(wells)} wells against {len(expected)}"
    totals = {}
    for found, (net, area, perimeter, femtofarads) in zip(wells, expected):
        _, _, found_net, found_area, found_perimeter, found_femtofarads = found
        if found_net != net:
            return f"well on {found_net} against {net}"
        for what, value, want in (("area", found_area, area), ("perimeter", found_perimeter, perimeter),
                                  ("capacitance", found_femtofarads, femtofarads)):
            if not close(float(value), want):
                return f"{net} {what} {value} against {want:.4f}"
        totals[net] = totals.get(net, 0.0) + femtofarads
    for net, femtofarads in totals.items():
        if net not in nets or not close(nets[net], femtofarads):
            return f"net {net} reads {nets.get(net)} against {femtofarads:.4f}"
    return ""


def check_failure(arguments, message, environment=None):
    result = run(arguments, environment)
    if result.returncode == 0:
        return "exited 0"
    if "net " in result.stdout:
        return "printed a figure"
    if message not in result.stderr:
        return f"message lacks '{message}': {result.stderr.strip()}"
    return ""


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as stream:
        stream.write(text)
    return path


def main():
    passed = failed = 0

    def report(name, problem):
        nonlocal passed, failed
        if problem:
            failed += 1
            print(f"FAIL {name}: {problem}")
        else:
            passed += 1
            print(f"pass {name}")

    with tempfile.TemporaryDirectory() as folder:
        netlist = write(folder, "top.spice", NETLIST)
        for name, builder, temperature, expected in CASES:
            report(name, check_case(folder, name, builder, temperature, expected, netlist))

        # Inputs that must fail
        good = square().write(folder, "good")
        garbled = write(folder, "garbled.gds", "garbled layout" * 8)
        no_pmos = write(folder, "no_pmos.spice", NETLIST.replace("sg13_lv_pmos", "sg13_lv_nmos"))
        two_bulks = write(folder, "two_bulks.spice", NETLIST.replace("w=2u l=0.13u", "w=4u l=0.3u"))
        empty_well = Drawing().well(0, 0, 5, 5).write(folder, "empty_well")
        no_well = Drawing().gate(0, 0, 4, 0.3).write(folder, "no_well")
        odd_gate = Drawing().well(0, 0, 5, 5).gate(1, 1, 3, 0.3).write(folder, "odd_gate")
        no_kit = dict(os.environ, PDK_ROOT=os.path.join(folder, "nokit"))
        kit = os.path.join(folder, "kit", "ihp-sg13g2", "libs.tech", "ngspice", "models")
        os.makedirs(kit)
        write(kit, "sg13g2_esd.lib", ".MODEL dsub_2kv_mod D (tnom = 27 vj = 0.4547)\n")
        garbled_kit = dict(os.environ, PDK_ROOT=os.path.join(folder, "kit"))
        report("missing-layout", check_failure([os.path.join(folder, "none.gds"), TOP, netlist, "27"], "no layout"))
        report("garbled-layout", check_failure([garbled, TOP, netlist, "27"], "cannot read"))
        report("missing-cell",   check_failure([good, "none", netlist, "27"], "no cell none"))
        report("missing-netlist", check_failure([good, TOP, os.path.join(folder, "none"), "27"], "cannot read the netlist"))
        report("no-pmos",        check_failure([good, TOP, no_pmos, "27"], "holds no sg13_lv_pmos"))
        report("two-bulks",      check_failure([good, TOP, two_bulks, "27"], "bulk nets tail, vdda"))
        report("empty-well",     check_failure([empty_well, TOP, netlist, "27"], "no transistor"))
        report("no-well",        check_failure([no_well, TOP, netlist, "27"], "no n-well"))
        report("odd-gate",       check_failure([odd_gate, TOP, netlist, "27"], "matches no PMOS"))
        report("garbled-temperature", check_failure([good, TOP, netlist, "cold"], "not a number"))
        report("no-kit",         check_failure([good, TOP, netlist, "27"], "cannot read the kit", no_kit))
        report("kit-without-cj", check_failure([good, TOP, netlist, "27"], "gives no cj", garbled_kit))
        report("no-arguments",   check_failure([], "usage"))

    print(f"wells: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
