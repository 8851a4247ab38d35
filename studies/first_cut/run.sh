#!/usr/bin/env bash
# run.sh DECK [CORNER TEMP ...]: runs a study deck of the first cut with ngspice on the
# emitted netlist (build/views/cells/lstia_ota.spice, `make views` first), once for each
# corner and temperature given (default: tt ss ff sf fs at -40, 27 and 125 C), one run
# folder each under build/studies/first_cut/, one thread, and prints "corner temp name = value".
# DECK is a file of studies/first_cut/, given by its name or path. A bad command line, a
# missing deck or a missing netlist stops it (exit 2) before any run folder is written.
set -euo pipefail
usage="usage: studies/first_cut/run.sh DECK [CORNER TEMP ...]"
[ $# -ge 1 ] || { echo "$usage" >&2; exit 2; }
deck=$1; shift
root=$(cd "$(dirname "$0")/../.." && pwd)
src=$root/studies/first_cut/$(basename "$deck")
netlist=$root/build/views/cells/lstia_ota.spice
[ -f "$src" ] || { echo "run.sh: no study deck $src" >&2; exit 2; }
[ $(( $# % 2 )) -eq 0 ] || { echo "run.sh: corners come as CORNER TEMP pairs; $usage" >&2; exit 2; }
[ -s "$netlist" ] || { echo "run.sh: no $netlist; run make views first" >&2; exit 2; }
[ -n "${PDK_ROOT:-}" ] || { echo "run.sh: PDK_ROOT is not set" >&2; exit 2; }
case "$PDK_ROOT$netlist" in *'"'*) echo "run.sh: a path holds a double quote" >&2; exit 2;; esac
if [ $# -eq 0 ]; then
  set -- $(for c in tt ss ff sf fs; do for t in -40 27 125; do echo "$c $t"; done; done)
fi
status=0
while [ $# -ge 2 ]; do
  corner=$1; temp=$2; shift 2
  dir=$root/build/studies/first_cut/$(basename "$src" .sp)_${corner}_$temp
  mkdir -p "$dir"
  printf 'set num_threads=1\nset ngbehavior=hsa\n' > "$dir/.spiceinit"
  # The deck goes to a temporary name first, so that a stopped run leaves no half-written run.sp.
  { echo "* $(basename "$src") at $corner $temp C"
    echo ".lib \"$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice\" $corner"
    echo ".temp $temp"
    echo ".include \"$netlist\""
    tail -n +2 "$src"; } > "$dir/run.sp.tmp"
  mv "$dir/run.sp.tmp" "$dir/run.sp"
  if ! (cd "$dir" && ngspice -b run.sp > run.log 2>&1); then
    echo "$corner $temp run failed: $dir/run.log" >&2; status=1; continue
  fi
  if grep -q "Transient op started\|simulation(s) aborted\|^Error" "$dir/run.log"; then
    echo "$corner $temp run has errors or a transient-op fallback: $dir/run.log" >&2; status=1
  fi
  grep -E '^[a-z][a-z0-9_]* += ' "$dir/run.log" | sed "s/^/$corner $temp /" | tr -s ' ' || true
done
exit $status
