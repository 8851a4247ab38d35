#!/bin/sh
# A TERM from make reaches this shell alone, and the tests' own children ran on after it,
# so all.tcl runs in a session of its own and every stop here ends that whole group.
cd "$(dirname "$0")/.." || exit 2
pid=""

stop() {
    trap '' TERM INT HUP
    if [ -n "$pid" ]; then
        kill -TERM "-$pid" 2>/dev/null
        wait "$pid" 2>/dev/null
        # a child that cleans up after TERM gets 100 polls of 0.1 s, then KILL
        polls=0
        while kill -0 "-$pid" 2>/dev/null && [ "$polls" -lt 100 ]; do
            sleep 0.1
            polls=$((polls + 1))
        done
        kill -KILL "-$pid" 2>/dev/null
        echo "make test stopped by $1; scratch folder kept: build/tests/run-$pid"
    fi
    exit 1
}

trap 'stop TERM' TERM
trap 'stop INT' INT
trap 'stop HUP' HUP

# setsid runs tclsh in place here (this child leads no group), so $! names the tests' group
setsid tclsh tests/all.tcl "$@" &
pid=$!
wait "$pid"
