# ============================================================================
# layout_test.py    layout scripts refuse off-grid and missing sizes
# ============================================================================
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "lib"))
from harness import Suite  # noqa: E402

MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic", "sky130A.magicrc")

# cell: (sizes file, layout script)
CELLS = {
    "olax_bitcell":  (os.path.join("design", "olax_bitcell.sizes.tcl"), os.path.join("layout", "olax_bitcell.tcl")),
    "olax_senseamp": (os.path.join("design", "olax_senseamp.sizes.tcl"), os.path.join("layout", "olax_senseamp.tcl")),
}


def outputs(cell):
    return os.path.join("build", "layout", f"{cell}.gds"), os.path.join("build", "lef", f"{cell}.lef")


def edit(text, device, key, value):
    """The sizes text with one size of one device set to value, or with the
    device's row dropped when key is None."""
    if key is None:
        edited, count = re.subn(rf"(?m)^[ \t]*{device}[ \t]+\{{[^}}\n]*\}}[ \t]*\n", "", text)
    else:
        edited, count = re.subn(rf"(?m)^([ \t]*{device}[ \t]+\{{[^}}\n]*\b{key}[ \t]+)(\S+?)(?=[ \t}}])",
                                lambda match: match[1] + value, text)
    if count != 1:
        raise ValueError(f"sizes file has {count} rows of {device}")
    return edited


def draw(scratch, cell, device, key, value):
    """Run a cell's layout script on a copy whose sizes file has one size changed."""
    sizes, script = CELLS[cell]
    shutil.copytree(os.path.join(ROOT, "design"), os.path.join(scratch, "design"))
    shutil.copytree(os.path.join(ROOT, "layout"), os.path.join(scratch, "layout"))
    path = os.path.join(scratch, sizes)
    with open(path) as handle:
        text = edit(handle.read(), device, key, value)
    with open(path, "w") as handle:
        handle.write(text)
    run = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script],
        cwd=scratch, stdin=subprocess.DEVNULL, capture_output=True, text=True,
    )
    written = [path for path in outputs(cell) if os.path.isfile(os.path.join(scratch, path))]
    return run.stdout + run.stderr, written


# Magic exits 0 after a script error, so a refused size is judged by the
# missing GDS and LEF and by the message.
CASES = [
    # cell            name                 device  key   value    drawn  message
    ("olax_bitcell",  "on_grid_w",         "Q4",   "w",  "0.505", True,  None),
    ("olax_bitcell",  "off_grid_w",        "Q4",   "w",  "0.501", False, "Q4 w = 0.501 um is off the 5 nm grid"),
    ("olax_bitcell",  "off_grid_l",        "Q1",   "l",  "1.001", False, "Q1 l = 1.001 um is off the 5 nm grid"),
    ("olax_bitcell",  "missing_q5",        "Q5",   None, None,    False, "sizes file has no Q5 w"),
    ("olax_bitcell",  "zero_w",            "Q2",   "w",  "0.00",  False, "Q2 w = 0.00 is not a positive size in um"),
    ("olax_bitcell",  "garbled_w",         "Q3",   "w",  "wide",  False, "Q3 w = wide is not a positive size in um"),
    ("olax_senseamp", "sense_on_grid_w",   "ISO",  "w",  "1.25",  True,  None),
    ("olax_senseamp", "sense_off_grid_w",  "LATCH", "w", "0.601", False, "LATCH w = 0.601 um is off the 5 nm grid"),
    ("olax_senseamp", "sense_off_grid_l",  "ISO",  "l",  "0.501", False, "ISO l = 0.501 um is off the 5 nm grid"),
    ("olax_senseamp", "sense_missing_pair", "PAIR", None, None,   False, "sizes file has no PAIR w"),
    ("olax_senseamp", "sense_zero_w",      "TAIL", "w",  "0.00",  False, "TAIL w = 0.00 is not a positive size in um"),
    ("olax_senseamp", "sense_negative_l",  "OUTN", "l",  "-0.50", False, "OUTN l = -0.50 is not a positive size in um"),
    ("olax_senseamp", "sense_garbled_w",   "OUTP", "w",  "wide",  False, "OUTP w = wide is not a positive size in um"),
    ("olax_senseamp", "sense_odd_pair_w",  "PAIR", "w",  "2.405", False,
     "PAIR w = 2.405 um does not split into two fingers on the 5 nm grid"),
]


def main():
    suite = Suite("layout")
    base = os.path.join(ROOT, "build")
    os.makedirs(base, exist_ok=True)
    for cell, name, device, key, value, drawn, message in CASES:
        scratch = tempfile.mkdtemp(prefix=f"layout_{name}_", dir=base)
        try:
            output, written = draw(scratch, cell, device, key, value)
        except (ValueError, OSError) as error:
            suite.record(name, False, f"could not build the case: {error}")
            continue
        if drawn:
            ok = len(written) == 2 and "Error" not in output
            suite.record(name, ok, "drawn" if ok else f"wrote {written or 'nothing'} (scratch {scratch})")
        else:
            ok = not written and message in output
            suite.record(name, ok, "refused as it must be" if ok else
                         f"wrote {written or 'nothing'}, message found: {message in output} (scratch {scratch})")
        if ok:
            shutil.rmtree(scratch)
    return suite.finish()


if __name__ == "__main__":
    sys.exit(main())
