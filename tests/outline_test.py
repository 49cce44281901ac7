# ============================================================================
# outline_test.py    outline procedure against the drawn bit cell
# ============================================================================
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from decimal import Decimal, InvalidOperation

import klayout.db as kdb

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "lib"))
from harness import Suite  # noqa: E402

MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic", "sky130A.magicrc")
SIZES = os.path.join("design", "olax_bitcell.sizes.tcl")
GDS = os.path.join("build", "layout", "olax_bitcell.gds")
LEF = os.path.join("build", "lef", "olax_bitcell.lef")
SCRATCH = os.path.join(ROOT, "build", "tests", "outline")
FIGURE = "olax_bitcell.area_um2"
AREA_TOLERANCE = Decimal("0.0005")

OUTLINE_SCRIPT = """\
source layout/olax_bitcell_outline.tcl
source design/olax_bitcell.sizes.tcl
puts [olax::outline::size $olax_bitcell_sizes]
"""

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
# None keeps the committed sizes file; a tuple is (Q1, Q2 = Q3, Q4 = Q5) W in
# um, all at L 1.00 um.
CELLS = [
    # name         widths
    ("committed",  None),
    ("wide",       ("1.00", "1.50", "0.42")),
    ("least",      ("0.42", "0.42", "0.42")),
]


def sizes_text(q1, q23, q45, length="1.00"):
    rows = [("Q1", q1), ("Q2", q23), ("Q3", q23), ("Q4", q45), ("Q5", q45)]
    body = "".join(f"    {device}      {{w {width}   l {length}}}\n" for device, width in rows)
    return "set olax_bitcell_sizes {\n" + body + "}\n"


def scratch_copy(name):
    os.makedirs(SCRATCH, exist_ok=True)
    scratch = tempfile.mkdtemp(prefix=f"{name}_", dir=SCRATCH)
    shutil.copytree(os.path.join(ROOT, "design"), os.path.join(scratch, "design"))
    shutil.copytree(os.path.join(ROOT, "layout"), os.path.join(scratch, "layout"))
    return scratch


def write_sizes(scratch, text):
    with open(os.path.join(scratch, SIZES), "w") as handle:
        handle.write(text)


# ----------------------------------------------------------------------------
# Drawn outline
# ----------------------------------------------------------------------------

def draw(scratch):
    run = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "layout/olax_bitcell.tcl"],
        cwd=scratch, stdin=subprocess.DEVNULL, capture_output=True, text=True,
    )
    output = run.stdout + run.stderr
    # Magic exits 0 after a script error, so the outputs themselves are judged.
    for path in (GDS, LEF):
        if not os.path.isfile(os.path.join(scratch, path)):
            raise ValueError(f"Magic wrote no {path}: {output.strip()[-300:]}")
    if "Error" in output:
        raise ValueError(f"Magic reported an error: {output.strip()[-300:]}")


def lef_size(path):
    """(width, height) in nm from the SIZE line of MACRO olax_bitcell."""
    with open(path) as handle:
        text = handle.read()
    macro = re.search(r"^MACRO olax_bitcell\n(.*?)^END olax_bitcell", text, re.M | re.S)
    if not macro:
        raise ValueError(f"{path} has no MACRO olax_bitcell")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro[1], re.M)
    if not size:
        raise ValueError(f"{path} has no SIZE line in MACRO olax_bitcell")
    return tuple(nm(value, f"LEF SIZE {value}") for value in size.groups())


def gds_box(path):
    """(width, height) in nm of the top cell's bounding box over all layers."""
    layout = kdb.Layout()
    layout.read(path)
    cell = layout.cell("olax_bitcell")
    if cell is None:
        raise ValueError(f"{path} has no cell olax_bitcell")
    box, unit = cell.bbox(), Decimal(repr(layout.dbu)) * 1000
    if box.left != 0 or box.bottom != 0:
        raise ValueError(f"{path}: olax_bitcell starts at ({box.left}, {box.bottom}), not at the origin")
    return nm(box.width() * unit, "GDS width", 1), nm(box.height() * unit, "GDS height", 1)


# ----------------------------------------------------------------------------
# Procedure
# ----------------------------------------------------------------------------

def nm(value, what, scale=1000):
    """A length in um (or, with scale 10**6, an area in um2) as whole nm."""
    try:
        scaled = Decimal(value) * scale
    except InvalidOperation:
        raise ValueError(f"{what} is not a number: {value!r}") from None
    if scaled != scaled.to_integral_value():
        raise ValueError(f"{what} = {value} is not a whole number of nm")
    return int(scaled)


def outline(scratch):
    """(width, height, area) of olax::outline::size, in nm and nm2."""
    # tclsh reading a script from stdin exits 0 after an error, so it runs a file.
    os.makedirs(SCRATCH, exist_ok=True)
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", dir=SCRATCH) as script:
        script.write(OUTLINE_SCRIPT)
        script.flush()
        run = subprocess.run(["tclsh", script.name], cwd=scratch, capture_output=True, text=True)
    if run.returncode != 0:
        raise ValueError(f"tclsh failed: {(run.stdout + run.stderr).strip()}")
    values = run.stdout.split()
    if len(values) != 3:
        raise ValueError(f"olax::outline::size printed {run.stdout.strip()!r}, not width, height and area")
    width, height, area = values
    return nm(width, "width_um"), nm(height, "height_um"), nm(area, "area_um2", 10**6)


def procedure_area(folder):
    return Decimal(outline(folder)[2]) / 10**6


def check_cell(suite, name, widths):
    scratch = scratch_copy(name)
    try:
        if widths:
            write_sizes(scratch, sizes_text(*widths))
        width, height, area = outline(scratch)
        draw(scratch)
        drawn = {"LEF SIZE": lef_size(os.path.join(scratch, LEF)),
                 "GDS box": gds_box(os.path.join(scratch, GDS))}
    except (ValueError, OSError, RuntimeError) as error:
        suite.record(name, False, f"{error} (scratch {scratch})")
        return
    wrong = [f"{source} {w} x {h} nm" for source, (w, h) in drawn.items() if (w, h) != (width, height)]
    if area != width * height:
        wrong.append(f"area {area} nm2 is not {width} x {height}")
    detail = f"{width} x {height} nm, {Decimal(area) / 10**6} um2"
    if wrong:
        suite.record(name, False, f"procedure {detail}; drawn {', '.join(wrong)} (scratch {scratch})")
        return
    suite.record(name, True, f"{detail} as drawn")
    shutil.rmtree(scratch)


# Magic is not run here: the procedure must refuse the sizes on its own.
def check_garbled(suite):
    name, message = "garbled_w", "Q2 w = 4.0O is not a positive size in um"
    scratch = scratch_copy(name)
    write_sizes(scratch, sizes_text("0.42", "4.00", "0.50").replace("Q2      {w 4.00", "Q2      {w 4.0O"))
    try:
        sizes = outline(scratch)
    except ValueError as error:
        refused = message in str(error)
        suite.record(name, refused, "refused as it must be" if refused else f"refused without '{message}': {error}")
        shutil.rmtree(scratch)
        return
    suite.record(name, False, f"garbled Q2 w gave an outline {sizes}")


# ----------------------------------------------------------------------------
# Sign-off report
# ----------------------------------------------------------------------------
# signoff writes report.json with a top-level "figures" object, one number
# per figure name, as tool/lib/compare.tcl reads it too.

def report_area(path):
    shown = os.path.relpath(path, ROOT)
    try:
        with open(path) as handle:
            report = json.load(handle)
    except FileNotFoundError:
        raise ValueError(f"sign-off report {shown} does not exist") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ValueError(f"sign-off report {shown} is not JSON: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict):
        raise ValueError(f"sign-off report {shown} has no figures object")
    if FIGURE not in report["figures"]:
        raise ValueError(f"sign-off report {shown} has no figure {FIGURE}")
    value = report["figures"][FIGURE]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"figure {FIGURE} of {shown} is not a number: {value!r}")
    return Decimal(repr(value))


# The reader must refuse a broken report before it is trusted with a real one.
READER_CASES = [
    # name              report text                                           read
    ("report_reads",    '{"figures": {"olax_bitcell.area_um2": 57.888}}',     "57.888"),
    ("report_missing",  None,                                                 None),
    ("report_garbled",  '{"figures": {"olax_bitcell.area_um2": 57.8',         None),
    ("report_no_area",  '{"figures": {"spec.area": 57.888}}',                 None),
    ("report_text",     '{"figures": {"olax_bitcell.area_um2": "57.888"}}',   None),
]


def check_reader(suite):
    os.makedirs(SCRATCH, exist_ok=True)
    folder = tempfile.mkdtemp(prefix="report_", dir=SCRATCH)
    for name, text, read in READER_CASES:
        path = os.path.join(folder, f"{name}.json")
        if text is not None:
            with open(path, "w") as handle:
                handle.write(text)
        try:
            value = report_area(path)
        except ValueError as error:
            suite.record(name, read is None, f"refused: {error}" if read is None else f"{error}")
            continue
        suite.record(name, read is not None and value == Decimal(read), f"read {value}")
    shutil.rmtree(folder)


def check_signoff(suite, path):
    try:
        signed = report_area(path)
        predicted = procedure_area(ROOT)
    except ValueError as error:
        suite.record("signoff_area", False, str(error))
        return
    ok = abs(predicted - signed) <= AREA_TOLERANCE
    suite.record("signoff_area", ok, f"procedure {predicted} um2, sign-off {signed} um2")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--signoff", metavar="REPORT", help="sign-off report.json to check the committed area against")
    arguments = parser.parse_args()

    suite = Suite("outline")
    for name, widths in CELLS:
        check_cell(suite, name, widths)
    check_garbled(suite)
    check_reader(suite)
    if arguments.signoff is not None:
        check_signoff(suite, os.path.join(ROOT, arguments.signoff))
    return suite.finish()


if __name__ == "__main__":
    sys.exit(main())
