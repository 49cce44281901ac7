# ============================================================================
# ci_profile.py    parts, benches and idle cores of one profiled CI run
# ============================================================================
# Usage: python3 runs/ci_profile.py FOLDER [CORES]
# Reads FOLDER/prof as runs/ci_profile.sh leaves it and prints the budget
# rows of the parts of make test, the ngspice runs of each sign-off bench,
# and the stretches in which the two cores were together under 1.4 cores
# busy, with the recipe lines that ran then.

import collections
import os
import re
import sys

folder = sys.argv[1]
cores = (sys.argv[2] if len(sys.argv) > 2 else "0,1").split(",")
prof = os.path.realpath(f"{folder}/prof")
root = os.path.realpath(f"{folder}/main")

PARTS = [
    ("unit", r"^tclsh tests/(snm|models|sizes|dict|engine|size_bench|compare|array_bench|column|crossings|datasheet)_test\.tcl$"),
    ("bench-cost", r"--output-sync=target bench-test cost-test"),
    ("sweep", r"^make -j\d+ build/sweep/"),
    ("size-check and map-check", r"tool/olax size -sizes build/size/olax_bitcell|^gnuplot .*build/size/map"),
    ("sense-check", r"tool/olax size-sense -sizes build/size"),
    ("sweep-tests", r"--output-sync=target sense-test second-sim spread-test"),
    ("layout, layout tests and array-check", r"^magic .*layout/|tests/(labels|layout|render)_test\.py|tests/outline_test\.py$|tests/array_test\.tcl"),
    ("signoff", r"^signoff run signoff/olax\.toml"),
    ("checks after the sign-off", r"tool/array reads|tool/column|column_test\.tcl --signoff|outline_test\.py --signoff|"
                                  r"olax compare -out build|olax spread -out build|tests/curves_test\.tcl|olax datasheet -out build"),
]

RUNS = [
    ("bench-cost", r"build/tests/(bench|cost)"),
    ("sweep", r"build/sweep/"),
    ("size-check and map-check", r"build/size/"),
    ("sweep-tests", r"build/tests/(sense|second_sim|spread)"),
    ("signoff", r"build/signoff/|/var/tmp/signoff-"),
    ("checks after the sign-off", r"build/tests/curves|build/datasheet"),
    ("unit", r"build/tests/"),
]


def records(path):
    """Tab-separated records, with the line that /usr/bin/time adds for a failed command folded in."""
    text = open(path).read()
    text = re.sub(r"\tCommand (?:exited with non-zero status \d+|terminated by signal \d+)\n", "\t", text)
    return [line.split("\t") for line in text.split("\n") if line.strip()]


start = float(open(f"{prof}/t.start").read())
end = float(open(f"{prof}/t.end").read())
wall, user, system, _ = open(f"{prof}/total.tsv").read().split("\t")
print(f"whole .ci/run: {float(wall):.1f} s wall, {float(user) + float(system):.0f} s CPU, exit {open(prof + '/rc').read().strip()}")
print(f"load average before: {open(prof + '/load.start').read().strip()}; after: {open(prof + '/load.end').read().strip()}")

lines = []
for fields in records(f"{prof}/make.tsv"):
    lines.append(dict(start=float(fields[0]) - start, wall=float(fields[1]), cpu=float(fields[2]) + float(fields[3]),
                      pwd=fields[7], line="\t".join(fields[8:])))
runs = []
for fields in records(f"{prof}/ngspice.tsv"):
    runs.append(dict(start=float(fields[0]) - start, wall=float(fields[1]), cpu=float(fields[2]) + float(fields[3]),
                     pwd=fields[6].replace(root + "/", ""), args=fields[7]))

# parts of make test
print()
print("| Part | Simulator runs | CPU s | Wall minutes |")
print("|---|---|---|---|")
first = min(line["start"] for line in lines)
print(f"| install and tool checks | 0 | - | {first / 60:.1f} |")
count = collections.Counter()
for run in runs:
    if run["args"].strip() == "-v":
        continue
    part = next((name for name, pattern in RUNS if re.search(pattern, run["pwd"])), "other")
    count[part] += 1
for name, pattern in PARTS:
    chosen = [line for line in lines if re.search(pattern, line["line"]) and not line["pwd"].startswith("/var/tmp/signoff")]
    print(f"| {name} | {count[name]} | {sum(line['cpu'] for line in chosen):.0f} | {sum(line['wall'] for line in chosen) / 60:.1f} |")
print(f"| whole `.ci/run` | {sum(count.values())} | {float(user) + float(system):.0f} | {float(wall) / 60:.1f} |")
if count["other"]:
    print(f"runs outside every part: {count['other']}")

# benches of the sign-off
print()
print("| Bench | Runs | CPU s | Longest run |")
print("|---|---|---|---|")
benches = collections.defaultdict(list)
for run in runs:
    match = re.match(r"build/signoff/olax/spec/([^/]+)/([^/]+)", run["pwd"])
    if match:
        benches[match[1]].append((run["cpu"], match[2]))
    elif re.match(r"build/signoff/olax/faults|/var/tmp/signoff-", run["pwd"]):
        benches["(fault runs)"].append((run["cpu"], run["pwd"].split("/")[-1]))
for bench, found in sorted(benches.items(), key=lambda item: -sum(cpu for cpu, _ in item[1])):
    cpu, where = max(found)
    print(f"| {bench} | {len(found)} | {sum(c for c, _ in found):.0f} | {cpu:.1f} s ({where}) |")

# stretches with about one core idle
samples = []
for text in open(f"{prof}/cpu.txt"):
    fields = text.split()
    busy = {}
    for item in fields[1:]:
        if not item.startswith("cpu"):
            break
        name, used, idle = item.split(":")
        busy[name[3:]] = (int(used), int(idle))
    samples.append((float(fields[0]) - start, busy))
print()
print("stretches of 20 s or more under 1.4 cores busy (start s, end s, length s, recipe lines running)")
stretches, opened = [], None
for (time_a, a), (time_b, b) in zip(samples, samples[1:]):
    if time_a < 0 or time_b > end - start:
        continue
    used = sum((b[c][0] - a[c][0]) / max(1, b[c][0] - a[c][0] + b[c][1] - a[c][1]) for c in cores)
    if used < 1.4 and opened is None:
        opened = time_a
    elif used >= 1.4 and opened is not None:
        stretches.append((opened, time_a))
        opened = None
if opened is not None:
    stretches.append((opened, end - start))
idle = 0
for begin, finish in stretches:
    if finish - begin < 20:
        continue
    idle += finish - begin
    running = [line["line"][:60] for line in lines if line["start"] < finish and line["start"] + line["wall"] > begin and line["wall"] > 1]
    print(f"{begin:7.0f} {finish:7.0f} {finish - begin:6.0f}  {'; '.join(running[-3:])}")
print(f"in all {idle:.0f} s")
