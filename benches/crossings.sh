#!/usr/bin/env bash
# Runs each block's shortest bench once at every crossing of benches/crossings.toml and
# writes signoff's own lines for each run into doc/crossings.rst, failures too.
set -u
cd "$(dirname "$0")/.."

corners="ss_cold ff_hot_low ff_hot_high sf_hot_high fs_hot_high ss_hot_rc_low ff_cold_rc_high"
benches="ota tune stability power function"
out=build/crossings
doc=doc/crossings.rst
mkdir -p "$out"

{
  echo "Corner crossings"
  echo "================"
  echo
  echo "Each block's shortest bench run once at the crossings of the specification's"
  echo "ranges that the five sign-off corners leave out (benches/crossings.toml), on the"
  echo "schematic of every block, or the extracted core where signoff/biquad.toml gives"
  echo "its layout. ota is the OTA, tune the core with the tuning DAC, stability the two"
  echo "buffers, power the enable and the highest code, function the whole filter."
  echo "Mismatch samples are left out. The lines below are signoff's own, unedited."
  echo
  echo "Made by \`\`make crossings\`\` on $(date -u '+%Y-%m-%d %H:%M UTC')."
  echo
} > "$doc"

failed=0
for corner in $corners; do
  { echo "$corner"; echo "$corner" | sed 's/./-/g'; echo; echo "::"; echo; } >> "$doc"
  for bench in $benches; do
    log="$out/$corner.$bench.txt"
    signoff sim benches/crossings.toml "$bench" --corner "$corner" --samples 0 -j 2 \
      --out "$out/$corner.$bench" > "$log" 2>&1
    status=$?
    [ "$status" = 0 ] || failed=1
    grep -E "^($bench $corner:|row )" "$log" | sed 's/^/   /' >> "$doc"
    [ "$status" = 0 ] || echo "   $bench: signoff sim exited with status $status" >> "$doc"
  done
  echo >> "$doc"
done

[ "$failed" = 0 ] || echo "crossings: at least one run failed, see $doc" >&2
exit "$failed"
