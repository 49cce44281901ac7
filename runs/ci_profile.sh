#!/usr/bin/env bash
# ============================================================================
# ci_profile.sh    one timed, profiled .ci/run of a commit
# ============================================================================
# Usage: runs/ci_profile.sh COMMIT FOLDER [CORES]
# Clones the repository at COMMIT into FOLDER/main beside a copy of
# ../shared, and runs .ci/run there as CI does (empty HOME, CI=true),
# pinned to CORES (0,1 unless given). Shims first on PATH time every
# ngspice run, and a make SHELL times every recipe line, each with
# /usr/bin/time. The per-core busy counts of /proc/stat are sampled every
# 2 s. runs/ci_profile.py reads FOLDER/prof.
set -euo pipefail
commit=$1
top=$(realpath -m "$2")
cores=${3:-0,1}
here=$(cd "$(dirname "$0")/.." && pwd)

rm -rf "$top"
mkdir -p "$top/home" "$top/prof" "$top/bin"
git clone -q "$here" "$top/main"
git -C "$top/main" checkout -q "$commit"
cp -r "$here/../shared" "$top/shared"
chmod -R a-w "$top/shared"

# shims
real=$(command -v ngspice)
cat > "$top/bin/ngspice" <<EOF
#!/bin/bash
start=\$(date +%s.%N)
/usr/bin/time -f "%e\t%U\t%S\t%M" -o "\$PROFILE_DIR/ngspice.\$\$" $real "\$@"
rc=\$?
printf '%s\t%s\t%s\t%s\t%s\n' "\$start" "\$(cat "\$PROFILE_DIR/ngspice.\$\$")" "\$rc" "\$PWD" "\$*" >> "\$PROFILE_DIR/ngspice.tsv"
rm -f "\$PROFILE_DIR/ngspice.\$\$"
exit \$rc
EOF
cat > "$top/bin/timesh" <<'EOF'
#!/bin/bash
start=$(date +%s.%N)
/usr/bin/time -f "%e\t%U\t%S\t%M" -o "$PROFILE_DIR/make.$$" /bin/bash "$@"
rc=$?
line=${*: -1}
printf '%s\t%s\t%s\t%s\t%s\t%s\n' "$start" "$(cat "$PROFILE_DIR/make.$$")" "$rc" "${MAKELEVEL:-0}" "$PWD" "${line//$'\n'/ }" >> "$PROFILE_DIR/make.tsv"
rm -f "$PROFILE_DIR/make.$$"
exit $rc
EOF
chmod +x "$top/bin/ngspice" "$top/bin/timesh"

# busy and idle counts of every core
(
    while :; do
        printf '%s ' "$(date +%s.%N)"
        awk '/^cpu[0-9]/ {printf "%s:%d:%d ", $1, $2 + $3 + $4 + $7 + $8, $5 + $6}' /proc/stat
        cat /proc/loadavg
        sleep 2
    done >> "$top/prof/cpu.txt"
) &
sampler=$!

cd "$top/main"
cat /proc/loadavg > "$top/prof/load.start"
date +%s.%N > "$top/prof/t.start"
status=0
env HOME="$top/home" CI=true PROFILE_DIR="$top/prof" PATH="$top/bin:$PATH" MAKEFLAGS="SHELL=$top/bin/timesh" \
    /usr/bin/time -f "%e\t%U\t%S\t%M" -o "$top/prof/total.tsv" \
    taskset -c "$cores" bash .ci/run </dev/null > "$top/prof/ci.out" 2>&1 || status=$?
date +%s.%N > "$top/prof/t.end"
cat /proc/loadavg > "$top/prof/load.end"
echo "$status" > "$top/prof/rc"
kill "$sampler"
echo "exit $status, $(cut -f1 "$top/prof/total.tsv") s"
