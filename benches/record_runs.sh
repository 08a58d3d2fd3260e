#!/usr/bin/env bash
# Runs some benches of a configuration once at each of some corners and writes signoff's own lines
# for each run into an .rst record, failures too. The record's title and intro come on stdin.
# usage: record_runs.sh CONFIG OUT_DIR RECORD "CORNERS" "BENCHES" PARALLEL "COMMAND"
set -u
cd "$(dirname "$0")/.."
[ $# -eq 7 ] || { echo "usage: record_runs.sh CONFIG OUT_DIR RECORD CORNERS BENCHES PARALLEL COMMAND" >&2; exit 2; }
config=$1 out=$2 doc=$3 corners=$4 benches=$5 parallel=$6 command=$7
intro=$(cat)

# one ngspice thread a run
for corner in $corners; do
  for bench in $benches; do
    echo "$corner $bench"
  done
done | xargs -P "$parallel" -n 2 sh -c '
  signoff sim "'"$config"'" "$1" --corner "$0" --samples 0 -j 1 --out "'"$out"'/$0.$1" \
    > "'"$out"'/$0.$1.txt" 2>&1
  echo $? > "'"$out"'/$0.$1.status"'

{
  echo "$intro"
  echo
  echo "Made by \`\`$command\`\` on $(date -u '+%Y-%m-%d %H:%M UTC') from revision"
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
    lines=$(grep -E "^($bench $corner:|row )" "$log" 2>/dev/null)
    grep -qE "^$bench $corner: " "$log" 2>/dev/null || status="$status, no figures"
    [ "$status" = 0 ] || failed=1
    echo "$lines" | sed '/^$/d; s/^/   /' >> "$doc"
    [ "$status" = 0 ] || echo "   $bench: signoff sim exited with status $status" >> "$doc"
  done
  echo >> "$doc"
done

[ "$failed" = 0 ] || echo "$command: at least one run failed, see $doc" >&2
exit "$failed"
