#!/usr/bin/env bash
# Runs the tune, noise and thd benches on the whole extracted IP at the five corners and writes
# signoff's own lines for each run into doc/whole_extraction.rst, failures too.
set -u
cd "$(dirname "$0")/.."

corners="tt ss_hot ff_cold sf_cold fs_cold"
benches="tune noise thd"
out=build/whole
doc=doc/whole_extraction.rst
rm -rf "$out"
mkdir -p "$out"

# the biquad decks with the bench surroundings only: no estimated wire loads on the extraction
for bench in $benches; do
  grep -q '^\.include benches/fixture\.inc$' "benches/$bench.sp" \
    || { echo "whole_extraction: benches/$bench.sp does not include benches/fixture.inc" >&2; exit 1; }
  sed 's#^\.include benches/fixture\.inc$#.include benches/surroundings.inc#' "benches/$bench.sp" > "$out/$bench.sp"
done

# three runs at a time, one ngspice thread each
for corner in $corners; do
  for bench in $benches; do
    echo "$corner $bench"
  done
done | xargs -P 3 -n 2 sh -c '
  signoff sim benches/whole.toml "$1" --corner "$0" --samples 0 -j 1 --out "'"$out"'/$0.$1" \
    > "'"$out"'/$0.$1.txt" 2>&1
  echo $? > "'"$out"'/$0.$1.status"'

{
  echo "Whole extraction"
  echo "================"
  echo
  echo "The tune, noise and thd benches of the filter run once at each of the five corners on"
  echo "the flat extraction of the whole drawn IP (gasket_biquad with its rings and routes),"
  echo "with the bench surroundings and no estimated wire loads. Mismatch samples are left"
  echo "out. The lines below are signoff's own, unedited."
  echo
  echo "Made by \`\`make whole-extraction\`\` on $(date -u '+%Y-%m-%d %H:%M UTC') from revision"
  echo "$(git rev-parse --short HEAD 2>/dev/null || echo unknown)$(git diff --quiet HEAD -- cells layout benches meas signoff model 2>/dev/null \
    || echo ', with uncommitted changes to the design or its benches')."
  echo
} > "$doc"

failed=0
for corner in $corners; do
  { echo "$corner"; echo "$corner" | sed 's/./-/g'; echo; echo "::"; echo; } >> "$doc"
  for bench in $benches; do
    log="$out/$corner.$bench.txt"
    status=$(cat "$out/$corner.$bench.status" 2>/dev/null || echo "none")
    lines=$(grep -E "^$bench $corner: " "$log" 2>/dev/null)
    [ -n "$lines" ] || status="no figures (status $status)"
    [ "$status" = 0 ] || [ "$status" = 1 ] || failed=1
    echo "$lines" | sed '/^$/d; s/^/   /' >> "$doc"
    [ "$status" = 0 ] || echo "   $bench: signoff sim exited with status $status" >> "$doc"
  done
  echo >> "$doc"
done

[ "$failed" = 0 ] || echo "whole_extraction: at least one run failed, see $doc" >&2
exit "$failed"
