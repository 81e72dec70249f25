#!/bin/sh
# ----------------------------------------------------------------------------
# run.sh   Block benches at the crossings of the corners
# ----------------------------------------------------------------------------
# Usage: crossings/run.sh [BENCH ...], from the project's root after make all.
# Each run is one ngspice thread; runs go one after another.
set -u
CONFIG=crossings/crossings.toml
OUT=build/crossings
mkdir -p $OUT

# name, corner, override
CROSSINGS="
ss_hot       ss_cold     temp=105
ff_hot_low   ff_hot      vdd=1.62
ff_cold      ff_hot      temp=-40
ss_low_rc    ss_low_rc   -
ff_high_rc   ff_high_rc  -
"

BENCHES=${*:-"clockgen ota_loop cmfb_loop startup"}
status=0
rm -f $OUT/failed

for bench in $BENCHES; do
    echo "$CROSSINGS" | while read -r name corner at; do
        [ -n "$name" ] || continue
        set -- --corner "$corner"
        [ "$at" = "-" ] || set -- "$@" --at "$at"
        # signoff sim exits non-zero on a missed row too, so every run goes on
        if signoff sim $CONFIG "$bench" "$@" --out $OUT/$bench.$name \
            >$OUT/$bench.$name.log 2>&1; then
            echo "$bench $name: rows met"
        else
            echo "$bench $name: a row missed or the run failed, see $OUT/$bench.$name.log"
            touch $OUT/failed
        fi
    done
done
[ ! -e $OUT/failed ] || status=1
exit $status
