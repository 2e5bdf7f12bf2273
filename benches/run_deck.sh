#!/usr/bin/env bash
# Hand run of one bench deck at one corner
# usage: benches/run_deck.sh CORNER DECK [RUNDIR]
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
corner=${1:?corner: tt, slow or fast}
deck=$(realpath "${2:?deck}")
name=$(basename "$deck" .sp)
rundir=$(realpath -m "${3:-$root/build/runs/$name-$corner}")
header="$root/benches/corners/$corner.spice"
[ -f "$header" ] || { echo "run_deck: no corner $corner" >&2; exit 2; }
: "${PDK_ROOT:?PDK_ROOT must name the kit folder}"
export PDK=ihp-sg13g2

# start-up file, one thread, kit OSDI models
mkdir -p "$root/build/spice" "$rundir"
{
  echo "set num_threads=1"
  echo "set ng_nomodcheck"
  echo "set numdgt=10"
  for lib in "$PDK_ROOT"/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi '$lib'"; done
  echo "setcs sourcepath = ( \$sourcepath $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models '$root' )"
} > "$root/build/spice/.spiceinit"
export SPICE_USERINIT_DIR="$root/build/spice"

# deck with the corner header after its title
{ head -n 1 "$deck"; cat "$header"; tail -n +2 "$deck"; } > "$rundir/$name.sp"
cd "$rundir"
echo "run_deck: $name at $corner in $rundir"
ngspice -b "$name.sp" > "$name.log" 2>&1 || { tail -n 20 "$name.log"; exit 1; }
grep -E "^[a-z_0-9]+ *= " "$name.log" || true
