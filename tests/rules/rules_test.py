# =============================================================================
# rules_test.py  Known answers for the layout rule script
# =============================================================================

import os
import subprocess
import sys
import tempfile

import klayout.db as db

HERE         = os.path.dirname(os.path.abspath(__file__))
SCRIPT       = os.path.join(HERE, "..", "..", "scripts", "layout_rules.py")
ARRAY_SCRIPT = os.path.join(HERE, "..", "..", "layout", "sirca_cdac.tcl")
TOP          = "top"

# Kit layer numbers, typed in from the kit's layer map
ACTIV     = (1, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
IND       = (27, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL2 = (134, 0)

TOLERANCE     = 0.005     # um
VACUOUS_TIE   = "no N+ area outside an n-well"
VACUOUS_SPACE = "no wide line has a neighbour"
NO_N_PLUS_ERROR = "no cell has N+ area outside an n-well"
NO_WIDE_ERROR   = "no cell holds a wide line"
MAGIC_RC      = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech",
                             "magic", "ihp-sg13g2.magicrc")


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------
class Drawing:
    """A one-cell layout drawn in um, written to a temporary GDS."""

    def __init__(self, top=TOP):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def named(self, top):
        self.top.name = top
        return self

    def box(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(*layer)
        (self.top if cell is None else cell).shapes(index).insert(db.DBox(left, bottom, right, top))
        return self

    def n_plus(self, left, bottom, right, top):
        return self.box(ACTIV, left, bottom, right, top)

    def tie(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)
        return self.box(PSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)

    def write(self, folder, name):
        path = os.path.join(folder, name + ".gds")
        self.layout.write(path)
        return path


def wide_pair(drawing, layer, width, length, space, neighbour=0.2, x=0.0, y=0.0):
    """A wide line and a narrow neighbour facing it over its whole length."""
    drawing.box(layer, x, y, x + width, y + length)
    return drawing.box(layer, x + width + space, y, x + width + space + neighbour, y + length)


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------
def clean():
    drawing = Drawing().n_plus(0, 0, 2, 2).tie(7, 0, 8, 2)
    return wide_pair(drawing, METAL1, 1.0, 5.0, 0.30, y=10)


def tie_far():
    return Drawing().n_plus(0, 0, 1, 1).tie(25, 0, 26, 1)


def tie_diagonal():
    return Drawing().n_plus(0, 0, 1, 1).tie(13, 13, 14, 14)


def tie_two(far_first):
    """N+ areas 12 and 25 um from their ties, the far one drawn and placed first or last."""
    drawing = Drawing()
    pairs = [(12, 13), (25, 26)]
    if far_first:
        pairs.reverse()
    for row, (left, right) in enumerate(pairs):
        y = 200.0 * row
        drawing.n_plus(0, y, 1, y + 1).tie(left, y, right, y + 1)
    return drawing


def tie_nwell():
    drawing = Drawing().n_plus(0, 0, 1, 1).tie(5, 0, 6, 1)
    drawing.n_plus(0, 60, 1, 61).box(NWELL, -1, 59, 2, 62)
    return drawing


def tie_in_nwell():
    drawing = Drawing().n_plus(0, 0, 1, 1).tie(3, 0, 4, 1).box(NWELL, 2, -1, 5, 2)
    return drawing.tie(10, 0, 11, 1)


def tie_missing():
    return Drawing().n_plus(0, 0, 1, 1)


def metal_only():
    return Drawing().box(METAL1, 0, 0, 1, 5)


def metal1_close():
    return wide_pair(Drawing(), METAL1, 1.0, 5.0, 0.20)


def metal3_open():
    return wide_pair(Drawing(), METAL3, 1.0, 5.0, 0.30)


def metal2_ten():
    return wide_pair(Drawing(), METAL2, 12.0, 20.0, 0.50, neighbour=0.5)


def topmetal2():
    return wide_pair(Drawing(), TOPMETAL2, 6.0, 60.0, 4.50, neighbour=2.0)


def topmetal2_inductor():
    return topmetal2().box(IND, -1, -1, 7, 61)


def space_two(worse_on_metal1):
    spaces = (0.17, 0.22) if worse_on_metal1 else (0.20, 0.19)
    drawing = wide_pair(Drawing(), METAL1, 1.0, 5.0, spaces[0])
    return wide_pair(drawing, METAL4, 1.0, 5.0, spaces[1], x=20)


def short_run():
    drawing = Drawing().box(METAL1, 0, 0, 1, 5)
    return drawing.box(METAL1, 1.2, 4.2, 1.4, 5.0)


def with_tie(drawing):
    """An N+ area 2 um from its tie, away from everything else."""
    return drawing.n_plus(-50, -50, -49, -49).tie(-48, -50, -47, -49)


def with_lone_wide(drawing):
    """A wide Metal1 line with no neighbour within reach."""
    return drawing.box(METAL1, 300, 0, 301, 5)


def exactly_wide():
    drawing = Drawing().box(METAL1, 0, 0, 0.3, 5)
    return drawing.box(METAL1, 0.5, 0, 0.8, 5)


def instances():
    drawing = Drawing()
    unit = drawing.layout.create_cell("unit")
    drawing.box(METAL5, 0, 0, 2.8, 2.8, cell=unit)
    for x in (0.0, 3.0):
        drawing.top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, 0.0)))
    return drawing


# name, drawing, tie distance, space margin, plain line
CASES = [
    ("clean",                clean,                                     7.000,   0.080, None),
    ("tie-far",              lambda: with_lone_wide(tie_far()),        25.000,   2.000, VACUOUS_SPACE),
    ("tie-diagonal",         lambda: with_lone_wide(tie_diagonal()),   18.385,   2.000, None),
    ("tie-worst-last",       lambda: with_lone_wide(tie_two(False)),   25.000,   2.000, None),
    ("tie-worst-first",      lambda: with_lone_wide(tie_two(True)),    25.000,   2.000, None),
    ("tie-nwell-not-judged", lambda: with_lone_wide(tie_nwell()),       5.000,   2.000, None),
    ("tie-in-nwell-no-tie",  lambda: with_lone_wide(tie_in_nwell()),   10.000,   2.000, None),
    ("metal1-close",         lambda: with_tie(metal1_close()),          2.000,  -0.020, None),
    ("metal3-open",          lambda: with_tie(metal3_open()),           2.000,   0.060, None),
    ("metal2-ten",           lambda: with_tie(metal2_ten()),            2.000,  -0.100, None),
    ("topmetal2",            lambda: with_tie(topmetal2()),             2.000,  -0.500, None),
    ("space-worst-first",    lambda: with_tie(space_two(True)),         2.000,  -0.050, None),
    ("space-worst-last",     lambda: with_tie(space_two(False)),        2.000,  -0.050, None),
    ("short-run",            lambda: with_tie(short_run()),             2.000,   2.000, VACUOUS_SPACE),
    ("lone-wide",            lambda: with_tie(metal_only()),            2.000,   2.000, VACUOUS_SPACE),
    ("instances",            lambda: with_tie(instances()),             2.000,  -0.040, None),
]

# Layouts where a rule has nothing to judge, which must fail: name, drawing, message
NOTHING_TO_JUDGE = [
    ("no-n-plus",            metal_only,                                NO_N_PLUS_ERROR),
    ("no-wide-line",         tie_far,                                   NO_WIDE_ERROR),
    ("exactly-wide",         lambda: with_tie(exactly_wide()),          NO_WIDE_ERROR),
    ("topmetal2-inductor",   lambda: with_tie(topmetal2_inductor()),    NO_WIDE_ERROR),
]


# -----------------------------------------------------------------------------
# Runner
# -----------------------------------------------------------------------------
def run(arguments, environment=None):
    return subprocess.run([sys.executable, SCRIPT] + arguments, capture_output=True,
                          text=True, env=environment, timeout=120)


def figures(output):
    found = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            if name in found:
                raise ValueError(f"{name} printed twice")
            found[name] = float(value)
    return found


def measure(path, top):
    """Figures of the rule script on one layout, or the reason there are none."""
    result = run([path, top])
    if result.returncode != 0:
        return None, result, f"exit {result.returncode}: {result.stderr.strip()}"
    try:
        return figures(result.stdout), result, ""
    except ValueError as error:
        return None, result, f"unreadable output: {error}"


def check_case(folder, name, builder, distance, margin, plain):
    found, result, problem = measure(builder().write(folder, name), TOP)
    if problem:
        return problem
    problems = []
    for key, expected in (("tie_distance_um", distance), ("space_margin_um", margin)):
        if key not in found:
            problems.append(f"no {key}")
        elif abs(found[key] - expected) > TOLERANCE:
            problems.append(f"{key} {found[key]} against {expected}")
    if plain and plain not in result.stdout:
        problems.append(f"no line saying '{plain}'")
    return "; ".join(problems)


def check_magic_units(folder):
    """Three units from the kit's Magic generator, plates 0.22 um apart."""
    script = os.path.join(HERE, "three_units.tcl")
    try:
        drawn = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGIC_RC, script],
                               cwd=folder, capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        return f"magic did not run: {error}"
    path = os.path.join(folder, "three_units.gds")
    if drawn.returncode != 0 or not os.path.isfile(path):
        return f"magic wrote no layout (exit {drawn.returncode})"
    tie_cell = CELLS["tie_cell"]().write(folder, "tie_cell")
    result = run([path, "three_units", tie_cell, "tie_cell"])
    if result.returncode != 0:
        return f"exit {result.returncode}: {result.stderr.strip()}"
    try:
        found = figures(result.stdout)
    except ValueError as error:
        return f"unreadable output: {error}"
    if abs(found.get("space_margin_um", 99.0) - -0.020) > TOLERANCE:
        return f"space_margin_um {found.get('space_margin_um')} against -0.02"
    if "three_units has " + VACUOUS_TIE not in result.stdout:
        return "the units' lack of N+ area is not reported"
    return ""


# -----------------------------------------------------------------------------
# Several cells
# -----------------------------------------------------------------------------
# Cases of CASES under top names of their own, with tie distance and space margin
CELLS = {
    "tie_cell":   lambda: with_lone_wide(tie_far()).named("tie_cell"),  # 25.000, no pair
    "clean_cell": lambda: clean().named("clean_cell"),               #  7.000, 0.080
    "space_cell": lambda: metal1_close().named("space_cell"),        #  none, -0.020
    "bare_cell":  lambda: metal_only().named("bare_cell"),           #  none, no pair
    "same_cell":  lambda: with_lone_wide(tie_far()).named("same_cell"),  # 25.000, no pair
}

NO_N_PLUS = {"space_cell", "bare_cell"}

# cells, tie distance and its cell, space margin and its cell
SEVERAL = [
    ("tie-and-clean",     ["tie_cell", "clean_cell"],   25.000, "tie_cell",   0.080, "clean_cell"),
    ("clean-and-space",   ["clean_cell", "space_cell"],  7.000, "clean_cell", -0.020, "space_cell"),
    ("three-cells",       ["tie_cell", "clean_cell", "space_cell"],
                                                        25.000, "tie_cell",  -0.020, "space_cell"),
    ("equal-ties",        ["tie_cell", "same_cell"],    25.000, "same_cell",  2.000, None),
    ("bare-and-clean",    ["bare_cell", "clean_cell"],   7.000, "clean_cell", 0.080, "clean_cell"),
]


def check_several(folder, cells, distance, distance_cell, margin, margin_cell):
    """The same worst figures and cells in the given order and reversed."""
    paths = {cell: CELLS[cell]().write(folder, cell) for cell in cells}
    outputs = []
    for order in (cells, list(reversed(cells))):
        arguments = [word for cell in order for word in (paths[cell], cell)]
        result = run(arguments)
        if result.returncode != 0:
            return f"exit {result.returncode} for {' '.join(order)}: {result.stderr.strip()}"
        try:
            found = figures(result.stdout)
        except ValueError as error:
            return f"unreadable output: {error}"
        for key, expected in (("tie_distance_um", distance), ("space_margin_um", margin)):
            if abs(found.get(key, 99.0) - expected) > TOLERANCE:
                return f"{key} {found.get(key)} against {expected} for {' '.join(order)}"
        if f"worst tie distance is in {distance_cell}\n" not in result.stdout:
            return f"tie distance not named after {distance_cell} for {' '.join(order)}"
        if margin_cell and f" in {margin_cell} near " not in result.stdout:
            return f"space margin not named after {margin_cell} for {' '.join(order)}"
        if not margin_cell and VACUOUS_SPACE not in result.stdout:
            return f"no line saying '{VACUOUS_SPACE}'"
        for cell in cells:
            if (cell in NO_N_PLUS) != (f"{cell} has {VACUOUS_TIE}" in result.stdout):
                return f"the line on {cell}'s N+ area is wrong"
        outputs.append(sorted(result.stdout.splitlines()))
    if outputs[0] != outputs[1]:
        return "the two orders print different lines"
    return ""


def check_array(folder):
    """The drawn array beside a case: the case's tie distance, the array's space."""
    array_folder = os.path.join(folder, "array")
    os.makedirs(array_folder)
    try:
        drawn = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGIC_RC, ARRAY_SCRIPT],
                               cwd=array_folder, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        return f"magic did not run: {error}"
    array = os.path.join(array_folder, "sirca_cdac.gds")
    if drawn.returncode != 0 or not os.path.isfile(array):
        return f"magic wrote no array (exit {drawn.returncode})"
    case = CELLS["tie_cell"]().write(folder, "tie_cell")
    margins = []
    for arguments in ([array, "sirca_cdac", case, "tie_cell"], [case, "tie_cell", array, "sirca_cdac"]):
        result = run(arguments)
        try:
            found = figures(result.stdout)
        except ValueError as error:
            return f"unreadable output: {error}"
        if result.returncode != 0:
            return f"exit {result.returncode}: {result.stderr.strip()}"
        if abs(found.get("tie_distance_um", 99.0) - 25.0) > TOLERANCE:
            return f"tie_distance_um {found.get('tie_distance_um')} against 25"
        if " M5.e in sirca_cdac " not in result.stdout:
            return "the array is not judged on M5.e"
        if "sirca_cdac has " + VACUOUS_TIE not in result.stdout:
            return "the array's N+ line is missing"
        margins.append(found.get("space_margin_um"))
    if margins[0] != margins[1] or not margins[0] < 2.0:
        return f"space margins {margins} differ between orders or read the search reach"
    return ""


def check_failure(arguments, message, environment=None):
    result = run(arguments, environment)
    if result.returncode == 0:
        return "exited 0"
    if "_um = " in result.stdout:
        return "printed a figure"
    if message not in result.stderr:
        return f"message lacks '{message}': {result.stderr.strip()}"
    return ""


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
        for name, builder, distance, margin, plain in CASES:
            report(name, check_case(folder, name, builder, distance, margin, plain))
        report("magic-units", check_magic_units(folder))

        # Inputs that must fail
        good = clean().write(folder, "good")
        garbled = os.path.join(folder, "garbled.gds")
        with open(garbled, "wb") as stream:
            stream.write(b"\x00\x06\x00\x02garbled layout" * 8)
        no_tie = tie_missing().write(folder, "no_tie")
        wrong_kit = dict(os.environ, PDK_ROOT=os.path.join(folder, "nokit"))
        report("missing-layout", check_failure([os.path.join(folder, "none.gds"), TOP], "no layout"))
        report("garbled-layout", check_failure([garbled, TOP], "cannot read"))
        report("missing-cell",   check_failure([good, "sirca_none"], "no cell sirca_none"))
        report("no-tie",         check_failure([no_tie, TOP], "no substrate tie"))
        report("wrong-kit",      check_failure([good, TOP], "layer map", wrong_kit))
        report("no-arguments",   check_failure([], "usage"))
        for name, builder, message in NOTHING_TO_JUDGE:
            report(name, check_failure([builder().write(folder, name), TOP], message))
        bare = CELLS["bare_cell"]().write(folder, "bare_cell")
        space = CELLS["space_cell"]().write(folder, "space_cell")
        report("no-n-plus-in-two-cells",
               check_failure([bare, "bare_cell", space, "space_cell"], NO_N_PLUS_ERROR))
        no_wide = tie_far().named("no_wide_cell").write(folder, "no_wide_cell")
        bare_tie = with_tie(Drawing()).named("bare_tie_cell").write(folder, "bare_tie_cell")
        report("no-wide-line-in-two-cells",
               check_failure([no_wide, "no_wide_cell", bare_tie, "bare_tie_cell"], NO_WIDE_ERROR))

        # Several cells
        for name, cells, distance, distance_cell, margin, margin_cell in SEVERAL:
            report(name, check_several(folder, cells, distance, distance_cell, margin, margin_cell))
        report("array-and-case", check_array(folder))
        tie_cell = CELLS["tie_cell"]().write(folder, "tie_cell")
        no_tie_cell = tie_missing().named("no_tie_cell").write(folder, "no_tie_cell")
        report("second-missing-layout",
               check_failure([tie_cell, "tie_cell", os.path.join(folder, "none.gds"), "none"], "no layout"))
        report("first-missing-layout",
               check_failure([os.path.join(folder, "none.gds"), "none", tie_cell, "tie_cell"], "no layout"))
        report("second-missing-cell",
               check_failure([tie_cell, "tie_cell", good, "sirca_none"], "no cell sirca_none"))
        report("second-no-tie",
               check_failure([tie_cell, "tie_cell", no_tie_cell, "no_tie_cell"], "no_tie_cell: the layout"))
        report("odd-arguments",  check_failure([tie_cell, "tie_cell", good], "usage"))

    print(f"rules: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
