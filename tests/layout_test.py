# ============================================================================
# layout_test.py    layout script refuses off-grid and missing sizes
# ============================================================================
import os
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "lib"))
from harness import Suite  # noqa: E402

MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic", "sky130A.magicrc")
SIZES = os.path.join("design", "olax_bitcell.sizes.tcl")
GDS = os.path.join("build", "layout", "olax_bitcell.gds")


def draw(scratch, old, new):
    """Run the layout script on a copy whose sizes file has old replaced by new."""
    shutil.copytree(os.path.join(ROOT, "design"), os.path.join(scratch, "design"))
    shutil.copytree(os.path.join(ROOT, "layout"), os.path.join(scratch, "layout"))
    path = os.path.join(scratch, SIZES)
    with open(path) as handle:
        text = handle.read()
    if old not in text:
        raise ValueError(f"sizes file has no line matching {old!r}")
    with open(path, "w") as handle:
        handle.write(text.replace(old, new))
    run = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "layout/olax_bitcell.tcl"],
        cwd=scratch, stdin=subprocess.DEVNULL, capture_output=True, text=True,
    )
    return run.stdout + run.stderr, os.path.isfile(os.path.join(scratch, GDS))


# Magic exits 0 after a script error, so a refused size is judged by the
# missing GDS and the message.
CASES = [
    # name            old line fragment    new fragment        drawn  message
    ("on_grid_w",     "Q4      {w 0.50 ",  "Q4      {w 0.505",  True,  None),
    ("off_grid_w",    "Q4      {w 0.50 ",  "Q4      {w 0.501",  False, "Q4 w = 0.501 um is off the 5 nm grid"),
    ("off_grid_l",    "l 1.00}\n    Q2",  "l 1.001}\n    Q2",  False, "Q1 l = 1.001 um is off the 5 nm grid"),
    ("missing_q5",    "    Q5      {w 0.50   l 1.00}\n", "", False, "sizes file has no Q5 w"),
    ("zero_w",        "Q2      {w 4.00 ",  "Q2      {w 0.00 ",  False, "Q2 w = 0.00 is not a positive size in um"),
    ("garbled_w",     "Q3      {w 4.00 ",  "Q3      {w wide",   False, "Q3 w = wide is not a positive size in um"),
]


def main():
    suite = Suite("layout")
    base = os.path.join(ROOT, "build")
    os.makedirs(base, exist_ok=True)
    for name, old, new, drawn, message in CASES:
        scratch = tempfile.mkdtemp(prefix=f"layout_{name}_", dir=base)
        try:
            output, written = draw(scratch, old, new)
        except (ValueError, OSError) as error:
            suite.record(name, False, f"could not build the case: {error}")
            continue
        if drawn:
            suite.record(name, written and "Error" not in output, "drawn" if written else "not drawn")
        else:
            refused = not written and message in output
            suite.record(name, refused, "refused as it must be" if refused else f"written={written}, message not found")
    return suite.finish()


if __name__ == "__main__":
    sys.exit(main())
