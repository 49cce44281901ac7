# ============================================================================
# labels_test.py    port and inner-node labels in the cell GDS files
# ============================================================================
import os
import sys
import tempfile

import klayout.db as kdb

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "lib"))
from harness import Suite  # noqa: E402

# cell: (ports, plain labels of inner nodes)
CELLS = {
    "olax_bitcell":  (["BL", "BLB", "WL1", "WL2", "VDD", "VDD2", "VSS"], ["QL", "QR"]),
    "olax_senseamp": (["BL", "BLB", "SAE", "Q", "QB", "VDD", "VSS"], ["SL", "SLB"]),
}

# sky130 GDS layers: li1 and met1 to met5, label and pin datatypes
METALS = {67: "li1", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}
LABEL, PIN = 5, 16


def gds_path(cell):
    return os.path.join(ROOT, "build", "layout", f"{cell}.gds")


def read(path, top):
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
    return layout, cell


def pin_shapes(layout, cell, metal):
    index = layout.find_layer(metal, PIN)
    return kdb.Region() if index is None else kdb.Region(cell.shapes(index))


def labels(path, top):
    """{text: set of (layer name, 'pin' or 'label')} in the top cell."""
    # Magic writes every text on the label datatype; a port's text lies on
    # a shape of the pin datatype, a plain label's does not.
    layout, cell = read(path, top)
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in METALS or info.datatype != LABEL:
            continue
        pins = pin_shapes(layout, cell, info.layer)
        for shape in cell.shapes(index).each(kdb.Shapes.STexts):
            spot = kdb.Region(kdb.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1))
            kind = "pin" if not pins.interacting(spot).is_empty() else "label"
            found.setdefault(shape.text_string, set()).add((METALS[info.layer], kind))
    return found


def problems(path, top):
    ports, nodes = CELLS[top]
    found = labels(path, top)
    wrong = []
    for port in ports:
        places = found.get(port, set())
        if not any(layer != "li1" for layer, _ in places):
            wrong.append(f"port {port} has no label on metal")
        elif not any(layer != "li1" and kind == "pin" for layer, kind in places):
            wrong.append(f"port {port} is labelled but not made a port")
    for node in nodes:
        places = found.get(node, set())
        if not any(layer != "li1" and kind == "label" for layer, kind in places):
            wrong.append(f"{node} has no plain label on metal")
        if any(kind == "pin" for _, kind in places):
            wrong.append(f"{node} is drawn as a pin")
    return wrong


# ----------------------------------------------------------------------------
# Damaged copies
# ----------------------------------------------------------------------------

def without_text(source, text, target):
    layout = kdb.Layout()
    layout.read(source)
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            doomed = [shape for shape in cell.shapes(index).each(kdb.Shapes.STexts) if shape.text_string == text]
            for shape in doomed:
                cell.shapes(index).erase(shape)
    layout.write(target)


def without_pin(source, top, text, target):
    """The GDS with the pin shapes under text removed, its label kept."""
    layout, cell = read(source, top)
    removed = 0
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in METALS or info.datatype != LABEL:
            continue
        pin_index = layout.find_layer(info.layer, PIN)
        if pin_index is None:
            continue
        for label in cell.shapes(index).each(kdb.Shapes.STexts):
            if label.text_string != text:
                continue
            spot = kdb.Box(label.text.x - 1, label.text.y - 1, label.text.x + 1, label.text.y + 1)
            doomed = [shape for shape in cell.shapes(pin_index).each() if shape.bbox().overlaps(spot)]
            for shape in doomed:
                cell.shapes(pin_index).erase(shape)
            removed += len(doomed)
    if not removed:
        raise ValueError(f"{source} has no pin shape under {text}")
    layout.write(target)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

# (case, cell, how the copy is damaged, text, line that must be reported)
DAMAGED = [
    ("no_qr_label",             "olax_bitcell",  "text", "QR",   "QR has no plain label"),
    ("no_vdd2_label",           "olax_bitcell",  "text", "VDD2", "port VDD2 has no label"),
    ("senseamp_no_slb_label",   "olax_senseamp", "text", "SLB",  "SLB has no plain label"),
    ("senseamp_no_q_label",     "olax_senseamp", "text", "Q",    "port Q has no label"),
    ("senseamp_sae_not_a_port", "olax_senseamp", "pin",  "SAE",  "port SAE is labelled but not made a port"),
]


def main():
    suite = Suite("labels")
    for cell, case in (("olax_bitcell", "built_cell"), ("olax_senseamp", "senseamp_built_cell")):
        nodes = CELLS[cell][1]
        try:
            wrong = problems(gds_path(cell), cell)
            suite.record(case, not wrong, "; ".join(wrong) or f"every port and {', '.join(nodes)} labelled on metal")
        except ValueError as error:
            suite.record(case, False, str(error))

    scratch = tempfile.mkdtemp(prefix="labels_", dir=os.path.join(ROOT, "build"))
    for case, cell, damage, text, expected in DAMAGED:
        path = os.path.join(scratch, f"{case}.gds")
        try:
            if damage == "text":
                without_text(gds_path(cell), text, path)
            else:
                without_pin(gds_path(cell), cell, text, path)
            wrong = problems(path, cell)
            suite.record(case, any(expected in line for line in wrong), "; ".join(wrong) or "not reported")
        except (ValueError, RuntimeError) as error:
            suite.record(case, False, f"could not build the case: {error}")

    garbled = os.path.join(scratch, "garbled.gds")
    with open(garbled, "w") as handle:
        handle.write("olax_bitcell QL QR\n")
    for name, path in (("garbled_file", garbled), ("missing_file", os.path.join(scratch, "absent.gds"))):
        try:
            wrong = problems(path, "olax_bitcell")
            suite.record(name, False, f"read without complaint: {wrong}")
        except ValueError as error:
            suite.record(name, True, f"refused as it must be: {error}")
    return suite.finish()


if __name__ == "__main__":
    sys.exit(main())
