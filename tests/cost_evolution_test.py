#!/usr/bin/env python3
# ============================================================================
# cost_evolution_test.py    score files read by the cost benchmark's optimiser
# ============================================================================
"""Reads good, garbled and short score files with runs/cost_evolution.py's
reader, which must refuse all but the good one. Exits 1 on a failed case."""

import importlib.util
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("cost_evolution", ROOT / "runs" / "cost_evolution.py")
cost_evolution = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cost_evolution)

CELLS = [(0, 1, 2), (3, 4, 0)]
CASES = {
    "good": ("0,1,2 0.25\n3,4,0 nowrite\n", True),
    "nan": ("0,1,2 nan\n3,4,0 0.1\n", False),
    "inf": ("0,1,2 0.25\n3,4,0 inf\n", False),
    "other_cell": ("0,1,2 0.25\n3,4,1 0.1\n", False),
    "swapped": ("3,4,0 0.1\n0,1,2 0.25\n", False),
    "short": ("0,1,2 0.25\n", False),
    "words": ("0,1,2 0.25 V\n3,4,0 0.1\n", False),
    "letters": ("0,1,x 0.25\n3,4,0 0.1\n", False),
    "empty": ("", False),
}


def main():
    failed = 0
    with tempfile.TemporaryDirectory() as folder:
        for name, (text, good) in CASES.items():
            path = Path(folder) / f"{name}.txt"
            path.write_text(text)
            try:
                scores = cost_evolution.read_scores(path, CELLS)
                ok = good and scores == {(0, 1, 2): 0.25, (3, 4, 0): "nowrite"}
                detail = f"read {scores}"
            except (SystemExit, ValueError) as error:
                ok = not good
                detail = f"refused: {error}"
            print(f"{'ok' if ok else 'FAIL':4} cost_evolution/{name}  {detail}")
            failed += not ok
        try:
            cost_evolution.read_scores(Path(folder) / "none.txt", CELLS)
            ok, detail = False, "a missing file was read"
        except OSError as error:
            ok, detail = True, f"refused: {error.strerror}"
        print(f"{'ok' if ok else 'FAIL':4} cost_evolution/missing  {detail}")
        failed += not ok
    print(f"cost_evolution: {len(CASES) + 1 - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
