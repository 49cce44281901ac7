# ============================================================================
# harness.py    case bookkeeping and listed misses for test suites
# ============================================================================
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def listed_misses():
    path = os.path.join(ROOT, "signoff", "pending")
    with open(path) as handle:
        return {match[1] for match in map(re.compile(r"^miss:(\S+)").match, handle) if match}


class Suite:
    """Same rules as harness.tcl: a failure passes only as a listed miss."""

    def __init__(self, name):
        self.name, self.results = name, []

    def record(self, case, ok, detail):
        self.results.append((case, bool(ok)))
        print(f"{'ok' if ok else 'FAIL':4} {self.name}/{case}  {detail}")

    def finish(self):
        misses = listed_misses()
        broken = []
        for case, ok in self.results:
            key = f"{self.name}/{case}"
            if ok and key in misses:
                broken.append(f"{key} passes but is listed as a miss")
            if not ok and key not in misses:
                broken.append(f"{key} fails and is not listed as a miss")
        if not self.results:
            broken.append("no case ran")
        for line in broken:
            print(f"error: {line}")
        passed = sum(ok for _, ok in self.results)
        print(f"{self.name}: {passed} passed, {len(self.results) - passed} failed")
        return 1 if broken else 0
