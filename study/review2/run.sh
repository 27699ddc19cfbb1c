#!/bin/bash
# Runs the review-2 stand-in decks, one run folder per deck, and prints each deck's
# `name = value` lines. Raw output and logs stay in the run folders (default /tmp/review2),
# never in the repository. Usage: bash study/review2/run.sh [deck.sp ...]
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
out=${REVIEW2_OUT:-/tmp/review2}
# the kit is fixed: ihp-sg13g2 under /opt/pdk, whatever the shell had set
export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2
decks=("$@")
[ ${#decks[@]} -gt 0 ] || decks=("$here"/*.sp)
for deck in "${decks[@]}"; do
  deck=$(cd "$(dirname "$deck")" && pwd)/$(basename "$deck")
  name=$(basename "$deck" .sp)
  dir=$out/$name
  rm -rf "$dir" && mkdir -p "$dir"
  cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$dir/"
  start=$(date +%s.%N)
  (cd "$dir" && ngspice -b "$deck" >"$dir/run.log" 2>&1) || { echo "$name: ngspice failed, see $dir/run.log"; exit 1; }
  end=$(date +%s.%N)
  echo "== $name (ngspice -b $(basename "$deck"), $(printf '%.1f' "$(echo "$end - $start" | bc)") s)"
  grep -E '^[a-z0-9_]+ = ' "$dir/run.log" || { echo "$name: no figures printed"; exit 1; }
  if grep -q 'Error' "$dir/run.log"; then echo "$name: ngspice reported an error, see $dir/run.log"; exit 1; fi
  if grep -E '^[a-z0-9_]+ = *$' "$dir/run.log"; then echo "$name: a figure is empty"; exit 1; fi
done
