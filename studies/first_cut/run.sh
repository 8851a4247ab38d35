#!/usr/bin/env bash
# run.sh DECK [CORNER TEMP ...]: runs a study deck of the first cut with ngspice on the
# emitted netlist (build/views/cells/lstia_ota.spice, `make views` first), once for each
# corner and temperature given (default: tt ss ff sf fs at -40, 27 and 125 C), one run
# folder each under build/studies/first_cut/, one thread, and prints "corner temp name = value".
# DECK is a .sp file of studies/first_cut/, given by its name or its path. A bad command
# line (a deck elsewhere, a corner that is not tt ss ff sf fs, a temperature that is not a
# number, a corner without its temperature), a missing deck or a missing netlist stops it
# with one line (exit 2) before any run folder is written.
set -euo pipefail
usage="usage: studies/first_cut/run.sh DECK [CORNER TEMP ...]"
case "${1:-}" in
  -h|--help) echo "$usage"; exit 0;;
  ''|-*) echo "$usage" >&2; exit 2;;
esac
deck=$1; shift
root=$(cd "$(dirname "$0")/../.." && pwd)
here=$root/studies/first_cut
name=$(basename -- "$deck")
netlist=$root/build/views/cells/lstia_ota.spice
case "$name" in *.sp) ;; *) echo "run.sh: $deck is not a .sp deck" >&2; exit 2;; esac
[ -f "$here/$name" ] || { echo "run.sh: no study deck $here/$name" >&2; exit 2; }
if [ "$name" != "$deck" ] && [ "$(cd "$(dirname -- "$deck")" 2>/dev/null && pwd)" != "$here" ]; then
  echo "run.sh: $deck is not a deck of studies/first_cut/" >&2; exit 2
fi
[ $(( $# % 2 )) -eq 0 ] || { echo "run.sh: corners come as CORNER TEMP pairs; $usage" >&2; exit 2; }
if [ $# -eq 0 ]; then
  set -- $(for c in tt ss ff sf fs; do for t in -40 27 125; do echo "$c $t"; done; done)
fi
pairs=("$@")
for ((i = 0; i < ${#pairs[@]}; i += 2)); do
  case "${pairs[i]}" in tt|ss|ff|sf|fs) ;; *) echo "run.sh: corner ${pairs[i]} is not one of tt ss ff sf fs" >&2; exit 2;; esac
  [[ "${pairs[i+1]}" =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || { echo "run.sh: temperature ${pairs[i+1]} is not a number" >&2; exit 2; }
done
[ -s "$netlist" ] || { echo "run.sh: no $netlist; run make views first" >&2; exit 2; }
[ -n "${PDK_ROOT:-}" ] || { echo "run.sh: PDK_ROOT is not set" >&2; exit 2; }
kit=$PDK_ROOT/sky130A/libs.tech/combined
[ -f "$kit/sky130.lib.spice" ] || { echo "run.sh: no kit models at $kit/sky130.lib.spice" >&2; exit 2; }
case "$netlist" in *'"'*) echo "run.sh: the netlist's path holds a double quote" >&2; exit 2;; esac
status=0
while [ $# -ge 2 ]; do
  corner=$1; temp=$2; shift 2
  dir=$root/build/studies/first_cut/${name%.sp}_${corner}_$temp
  mkdir -p "$dir"
  printf 'set num_threads=1\nset ngbehavior=hsa\n' > "$dir/.spiceinit"
  # ngspice-45 takes no quoted .lib path: the models are named through a link in the run
  # folder, so that a PDK_ROOT with a space works.
  ln -sfn "$kit" "$dir/kit"
  # The deck goes to a temporary name first, so that a stopped run leaves no half-written run.sp.
  { echo "* $name at $corner $temp C"
    echo ".lib kit/sky130.lib.spice $corner"
    echo ".temp $temp"
    echo ".include \"$netlist\""
    tail -n +2 "$here/$name"; } > "$dir/run.sp.tmp"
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
