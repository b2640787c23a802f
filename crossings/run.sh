#!/bin/sh
# One bench at one crossing corner, its printed lines kept in a log
set -u

config=$1
bench=$2
corner=$3
signoff=${SIGNOFF:-signoff}
stem=build/crossings/$config.$bench.$corner
log=$stem.log
out=build/crossings/runs/$config.$bench.$corner

# Each run gets its own --out. Left to itself, signoff sim puts every corner of
# a bench in one folder and refuses a second run there while the first holds it.
command="$signoff sim crossings/${config}_crossings.toml $bench --corner $corner --samples 0 -j 1 --out $out"
echo "\$ $command" > "$log"
$command >> "$log" 2>&1
echo "exit status $?" >> "$log"

# netlists as simulated
if [ -d "$out/netlists" ]; then
  extracted=$(cd "$out/netlists" && ls | grep '^kahu_.*\.spice$' | grep -v '\.schematic\.spice$' | sed 's/\.spice$//' | tr '\n' ' ')
  echo "extracted layout: ${extracted:-none}" >> "$log"
fi

# A label line must start with a figure and hold at least one number, otherwise
# the run gave no figure (a fault, a crash or only failed measures).
labels=$(grep -c "^$bench $corner[ :]" "$log")
figures=$(grep "^$bench $corner[ :]" "$log" | sed 's/^[^:]*: //' \
  | grep -E '^[A-Za-z_][A-Za-z0-9_]*=' | grep -cE '(^|, )[A-Za-z_][A-Za-z0-9_]*=-?[0-9.]')
if [ "$labels" -eq 0 ] || [ "$figures" -ne "$labels" ]; then
  echo "FAILED: no figure" >> "$log"
  echo "crossings: FAILED, $bench at $corner gave no figure; see $log" >&2
  exit 1
fi
