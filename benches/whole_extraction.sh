#!/usr/bin/env bash
# Runs the tune, noise and thd benches on the whole extracted IP at the five corners and writes
# signoff's own lines for each run into doc/whole_extraction.rst, failures too.
set -u
cd "$(dirname "$0")/.."

benches="tune noise thd"
rm -rf build/whole
mkdir -p build/whole

# the biquad decks with the bench surroundings only, since the extraction holds the top cell's wiring
for bench in $benches; do
  grep -q '^\.include benches/fixture\.inc$' "benches/$bench.sp" \
    || { echo "whole_extraction: benches/$bench.sp does not include benches/fixture.inc" >&2; exit 1; }
  sed 's#^\.include benches/fixture\.inc$#.include benches/surroundings.inc#' "benches/$bench.sp" > "build/whole/$bench.sp"
done

benches/record_runs.sh benches/whole.toml build/whole doc/whole_extraction.rst \
  "tt ss_hot ff_cold sf_cold fs_cold" "$benches" 3 "make whole-extraction" <<'TEXT'
Whole extraction
================

The tune, noise and thd benches of the filter run once at each of the five corners on
the flat extraction of the whole drawn IP (gasket_biquad with its rings and routes),
with the bench surroundings and without benches/wire_loads.inc. Mismatch samples are left
out. The lines below are signoff's own, unedited.
TEXT
