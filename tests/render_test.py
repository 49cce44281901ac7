# ============================================================================
# render_test.py    layout pictures of the cells and the array
# ============================================================================
import os
import struct
import subprocess
import sys
import tempfile
import zlib

import klayout.db as kdb

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "lib"))
from harness import Suite  # noqa: E402

RENDER = os.path.join(ROOT, "layout", "render.py")
CELLS = ["olax_bitcell", "olax_senseamp", "olax_array8x8"]
WIDTH = 400
LARGEST = 150 * 1024


def gds_path(cell):
    return os.path.join(ROOT, "build", "layout", f"{cell}.gds")


def render(gds, cell, out, width=WIDTH, kit_root=None):
    """(exit status, stderr) of one run of the renderer"""
    environment = dict(os.environ)
    if kit_root is not None:
        environment["PDK_ROOT"] = kit_root
    run = subprocess.run([sys.executable, RENDER, gds, cell, out, str(width)],
                         capture_output=True, text=True, env=environment)
    return run.returncode, run.stderr.strip()


def chunks(path):
    with open(path, "rb") as handle:
        data = handle.read()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise ValueError(f"{path} is not a PNG")
    found, offset = [], 8
    while offset < len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        found.append((kind.decode("ascii"), data[offset + 8:offset + 8 + length]))
        offset += 12 + length
    return found


def picture(path):
    """(width, height, number of distinct byte values in the pixel data)"""
    found = chunks(path)
    header = [body for kind, body in found if kind == "IHDR"]
    if len(header) != 1:
        raise ValueError(f"{path} has {len(header)} IHDR chunks")
    width, height = struct.unpack(">II", header[0][:8])
    pixels = zlib.decompress(b"".join(body for kind, body in found if kind == "IDAT"))
    return width, height, len(set(pixels))


def expected_height(cell):
    layout = kdb.Layout()
    layout.read(gds_path(cell))
    box = layout.cell(cell).dbbox()
    return max(16, round(WIDTH * box.height() / box.width()))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    suite = Suite("render")
    scratch = tempfile.mkdtemp(prefix="render_", dir=os.path.join(ROOT, "build"))

    # each picture, and a second run of it
    for cell in CELLS:
        first = os.path.join(scratch, f"{cell}.png")
        second = os.path.join(scratch, f"{cell}_again.png")
        status, message = render(gds_path(cell), cell, first)
        if status != 0:
            suite.record(cell, False, f"exit {status}: {message}")
            continue
        try:
            width, height, values = picture(first)
        except (ValueError, zlib.error) as error:
            suite.record(cell, False, str(error))
            continue
        size = os.path.getsize(first)
        ok = (width, height) == (WIDTH, expected_height(cell)) and values > 2 and size < LARGEST
        suite.record(cell, ok, f"{width} x {height} px, {size} bytes, {values} byte values")

        status, message = render(gds_path(cell), cell, second)
        same = status == 0 and open(first, "rb").read() == open(second, "rb").read()
        suite.record(f"{cell}_repeat", same, "identical bytes" if same else f"second run differs: {message}")

    # inputs that must be refused, leaving no picture
    garbled = os.path.join(scratch, "garbled.gds")
    with open(garbled, "w") as handle:
        handle.write("olax_bitcell QL QR\n")
    refused = [
        ("missing_gds",  os.path.join(scratch, "absent.gds"), "olax_bitcell", WIDTH, None, "is missing"),
        ("missing_cell", gds_path("olax_bitcell"), "olax_bitcel", WIDTH, None, "has no cell olax_bitcel"),
        ("garbled_gds",  garbled, "olax_bitcell", WIDTH, None, "is not readable GDS"),
        ("tiny_width",   gds_path("olax_bitcell"), "olax_bitcell", 8, None, "under 16 pixels"),
        ("no_layer_properties", gds_path("olax_bitcell"), "olax_bitcell", WIDTH, scratch, "layer properties"),
    ]
    for case, gds, cell, width, kit_root, expected in refused:
        out = os.path.join(scratch, f"{case}.png")
        status, message = render(gds, cell, out, width, kit_root)
        ok = status == 1 and expected in message and not os.path.exists(out)
        suite.record(case, ok, message or f"exit {status} without a message")
    return suite.finish()


if __name__ == "__main__":
    sys.exit(main())
