#!/usr/bin/env bash
# Runs each block's shortest bench once at every crossing of benches/crossings.toml and
# writes signoff's own lines for each run into doc/crossings.rst, failures too.
set -u
cd "$(dirname "$0")/.."

rm -rf build/crossings
mkdir -p build/crossings
benches/record_runs.sh benches/crossings.toml build/crossings doc/crossings.rst \
  "ss_cold ff_hot_low ff_hot_high sf_hot_high fs_hot_high ss_hot_rc_low ss_cold_rc_low ff_cold_rc_high" \
  "ota tune stability power function stopband" 4 "make crossings" <<'TEXT'
Corner crossings
================

Each block's shortest bench run once at the crossings of the specification's
ranges that the five sign-off corners leave out (benches/crossings.toml), with
every drawn block extracted. ota is the OTA, tune the core with the tuning DAC,
stability the two buffers, power the enable and the highest code, function and
stopband the whole filter. Mismatch samples are left out.
Every row is run at every crossing, including rows that the sign-off runs hold
at one corner only. The lines below are signoff's own, unedited.
TEXT
