# ============================================================================
# labels_test.py    port and storage-node labels in the bit cell GDS
# ============================================================================
import os
import sys
import tempfile

import klayout.db as kdb

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "lib"))
from harness import Suite  # noqa: E402

PORTS = ["BL", "BLB", "WL1", "WL2", "VDD", "VDD2", "VSS"]
NODES = ["QL", "QR"]

# sky130 GDS layers: li1 and met1 to met5, label and pin datatypes
METALS = {67: "li1", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}
LABEL, PIN = 5, 16


def labels(path, top):
    """{text: set of (layer name, 'label' or 'pin')} in the top cell."""
    if not os.path.isfile(path):
        raise ValueError(f"{path} is missing")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError(f"{path} is not readable GDS: {error}") from None
    cell = layout.cell(top)
    if cell is None:
        raise ValueError(f"{path} has no cell {top}")
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in METALS or info.datatype not in (LABEL, PIN):
            continue
        kind = "pin" if info.datatype == PIN else "label"
        for shape in cell.shapes(index).each(kdb.Shapes.STexts):
            found.setdefault(shape.text_string, set()).add((METALS[info.layer], kind))
    return found


def problems(path, top="olax_bitcell"):
    found = labels(path, top)
    wrong = []
    for port in PORTS:
        if not any(layer != "li1" for layer, _ in found.get(port, ())):
            wrong.append(f"port {port} has no label on metal")
    for node in NODES:
        places = found.get(node, set())
        if not any(layer != "li1" and kind == "label" for layer, kind in places):
            wrong.append(f"{node} has no plain label on metal")
        if any(kind == "pin" for _, kind in places):
            wrong.append(f"{node} is drawn as a pin")
    return wrong


def without_text(source, text, target):
    layout = kdb.Layout()
    layout.read(source)
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            doomed = [shape for shape in cell.shapes(index).each(kdb.Shapes.STexts) if shape.text_string == text]
            for shape in doomed:
                cell.shapes(index).erase(shape)
    layout.write(target)


def main():
    suite = Suite("labels")
    gds = os.path.join(ROOT, "build", "layout", "olax_bitcell.gds")
    try:
        wrong = problems(gds)
        suite.record("built_cell", not wrong, "; ".join(wrong) or "every port and QL, QR labelled on metal")
    except ValueError as error:
        suite.record("built_cell", False, str(error))

    scratch = tempfile.mkdtemp(prefix="labels_", dir=os.path.join(ROOT, "build"))
    for node in ("QR", "VDD2"):
        path = os.path.join(scratch, f"no_{node}.gds")
        try:
            without_text(gds, node, path)
            wrong = problems(path)
            suite.record(f"no_{node.lower()}_label", any(node in line for line in wrong), "; ".join(wrong) or "not reported")
        except (ValueError, RuntimeError) as error:
            suite.record(f"no_{node.lower()}_label", False, f"could not build the case: {error}")

    garbled = os.path.join(scratch, "garbled.gds")
    with open(garbled, "w") as handle:
        handle.write("olax_bitcell QL QR\n")
    for name, path in (("garbled_file", garbled), ("missing_file", os.path.join(scratch, "absent.gds"))):
        try:
            wrong = problems(path)
            suite.record(name, False, f"read without complaint: {wrong}")
        except ValueError as error:
            suite.record(name, True, f"refused as it must be: {error}")
    return suite.finish()


if __name__ == "__main__":
    sys.exit(main())
