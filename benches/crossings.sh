#!/usr/bin/env bash
# Runs each block's shortest bench once at every crossing of benches/crossings.toml and
# writes signoff's own lines for each run into doc/crossings.rst, failures too.
set -u
cd "$(dirname "$0")/.."

corners="ss_cold ff_hot_low ff_hot_high sf_hot_high fs_hot_high ss_hot_rc_low ff_cold_rc_high"
benches="ota tune stability power function stopband"
out=build/crossings
doc=doc/crossings.rst
rm -rf "$out"
mkdir -p "$out"

# four runs at a time, one ngspice thread each
for corner in $corners; do
  for bench in $benches; do
    echo "$corner $bench"
  done
done | xargs -P 4 -n 2 sh -c '
  signoff sim benches/crossings.toml "$1" --corner "$0" --samples 0 -j 1 --out "'"$out"'/$0.$1" \
    > "'"$out"'/$0.$1.txt" 2>&1
  echo $? > "'"$out"'/$0.$1.status"'

{
  echo "Corner crossings"
  echo "================"
  echo
  echo "Each block's shortest bench run once at the crossings of the specification's"
  echo "ranges that the five sign-off corners leave out (benches/crossings.toml), with"
  echo "every drawn block extracted. ota is the OTA, tune the core with the tuning DAC,"
  echo "stability the two buffers, power the enable and the highest code, function and"
  echo "stopband the whole filter. Mismatch samples are left out."
  echo "Every row is run at every crossing, including rows that the sign-off runs hold"
  echo "at one corner only. The lines below are signoff's own, unedited."
  echo
  echo "Made by \`\`make crossings\`\` on $(date -u '+%Y-%m-%d %H:%M UTC')."
  echo
} > "$doc"

failed=0
for corner in $corners; do
  { echo "$corner"; echo "$corner" | sed 's/./-/g'; echo; echo "::"; echo; } >> "$doc"
  for bench in $benches; do
    log="$out/$corner.$bench.txt"
    status=$(cat "$out/$corner.$bench.status" 2>/dev/null || echo "none")
    [ "$status" = 0 ] || failed=1
    grep -E "^($bench $corner:|row )" "$log" 2>/dev/null | sed 's/^/   /' >> "$doc"
    [ "$status" = 0 ] || echo "   $bench: signoff sim exited with status $status" >> "$doc"
  done
  echo >> "$doc"
done

[ "$failed" = 0 ] || echo "crossings: at least one run exited non-zero, see $doc" >&2
exit "$failed"
