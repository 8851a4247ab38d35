#!/usr/bin/env bash
# run.sh DECK [CORNER TEMP ...]: runs a study deck of the first cut with ngspice on the
# emitted netlist (build/views/cells/lstia_ota.spice, `make views` first), once for each
# corner and temperature given (default: tt ss ff sf fs at -40, 27 and 125 C), one run
# folder each under build/studies/first_cut/, one thread, and prints "corner temp name = value".
set -euo pipefail
deck=$1; shift
root=$(cd "$(dirname "$0")/../.." && pwd)
netlist=$root/build/views/cells/lstia_ota.spice
[ -s "$netlist" ] || { echo "run.sh: no $netlist; run make views first" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "run.sh: PDK_ROOT is not set" >&2; exit 1; }
if [ $# -eq 0 ]; then
  set -- $(for c in tt ss ff sf fs; do for t in -40 27 125; do echo "$c $t"; done; done)
fi
status=0
while [ $# -ge 2 ]; do
  corner=$1; temp=$2; shift 2
  dir=$root/build/studies/first_cut/$(basename "$deck" .sp)_${corner}_$temp
  mkdir -p "$dir"
  printf 'set num_threads=1\nset ngbehavior=hsa\n' > "$dir/.spiceinit"
  { echo "* $(basename "$deck") at $corner $temp C"
    echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $corner"
    echo ".temp $temp"
    echo ".include $netlist"
    tail -n +2 "$root/studies/first_cut/$(basename "$deck")"; } > "$dir/run.sp"
  if ! (cd "$dir" && ngspice -b run.sp > run.log 2>&1); then
    echo "$corner $temp run failed: $dir/run.log" >&2; status=1; continue
  fi
  if grep -q "Transient op started\|simulation(s) aborted\|^Error" "$dir/run.log"; then
    echo "$corner $temp run has errors or a transient-op fallback: $dir/run.log" >&2; status=1
  fi
  grep -E '^[a-z][a-z0-9_]* += ' "$dir/run.log" | sed "s/^/$corner $temp /" | tr -s ' ' || true
done
exit $status
