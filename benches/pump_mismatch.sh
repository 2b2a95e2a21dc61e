#!/usr/bin/env bash
# Planted pump mismatch run
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/pump_mismatch"
condition=(--corner tt --fref 1e9 --wake-error 50)

# Copy the tracked files and plant the deliberate test bug in the copy
rm -rf "$out"
mkdir -p "$out/copy"
(cd "$root" && git ls-files -z | tar --null -T - -cf -) | tar -xf - -C "$out/copy"
patch -s -d "$out/copy" -p1 < "$root/tests/faults/pump_mismatch.patch"

# Run the loop bench on both, one ngspice process each
echo "pump-mismatch: loop bench at tt, 1 GHz, +50 ps, clean and planted, in $out"
python3 "$root/benches/kielo_bench.py" loop "${condition[@]}" --dir "$out/clean" > "$out/clean.txt" 2> "$out/clean.log" &
clean=$!
python3 "$out/copy/benches/kielo_bench.py" loop "${condition[@]}" --dir "$out/planted" > "$out/planted.txt" 2> "$out/planted.log" &
planted=$!
status=0
wait "$clean" || { echo "pump-mismatch: clean run failed, see $out/clean.log"; status=1; }
wait "$planted" || { echo "pump-mismatch: planted run failed, see $out/planted.log"; status=1; }
[ "$status" -eq 0 ] || exit 1

# Compare the settled phase and the duty of each output cycle
python3 - "$out/clean.txt" "$out/planted.txt" <<'PY'
import re
import sys

def figures(path):
    text = open(path).read()
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}

clean, planted = figures(sys.argv[1]), figures(sys.argv[2])
names = ["settled_phase_ps", "static_phase_ps"] + [f"duty_cycle{k}_pct" for k in range(4)]
missing = [name for name in names if name not in clean or name not in planted]
if missing:
    sys.exit(f"pump-mismatch: figures missing: {' '.join(missing)}")
print(f"{'figure':<20} {'clean':>10} {'planted':>10} {'moved':>10}")
for name in names:
    print(f"{name:<20} {clean[name]:>10.3f} {planted[name]:>10.3f} {planted[name] - clean[name]:>+10.3f}")
PY
