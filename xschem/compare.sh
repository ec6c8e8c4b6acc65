#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# compare.sh : schematic netlists against a git revision
# ---------------------------------------------------------------------------
# Usage: xschem/compare.sh [REVISION [CELL ...]]
# REVISION defaults to HEAD and the cells to every schematic in xschem/.
set -euo pipefail

root=$(git -C "$(dirname "$0")" rev-parse --show-toplevel)
cd "$root"

revision=${1:-HEAD}
shift || true
if [ $# -gt 0 ]; then
  cells=("$@")
else
  cells=()
  for sch in xschem/*.sch; do cells+=("$(basename "$sch" .sch)"); done
fi

setup=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl
work=build/schematics/compare
[ -f "$setup" ] || { echo "netgen setup $setup is missing"; exit 2; }
git rev-parse --verify --quiet "$revision^{commit}" >/dev/null \
  || { echo "unknown revision $revision"; exit 2; }

# ---- trees ------------------------------------------------------------------
rm -rf "$work"
mkdir -p "$work/old" "$work/new" "$work/home/.xschem"
git archive "$revision" xschem | tar -x -C "$work/old"

# The old tree netlists against its own symbols and xschemrc, so that a
# hierarchical cell expands its old children.
netlist() {
  local tree=$1 cell=$2 out=$3
  [ -f "$tree/$cell.sch" ] || { echo "$cell: $tree/$cell.sch is missing"; return 1; }
  local rc=0
  HOME=$root/$work/home xschem -n -s -q -x --rcfile "$tree/xschemrc" \
    --tcl 'set undo_type memory' -o "$root/$(dirname "$out")" -N "$cell.raw.spice" \
    "$tree/$cell.sch" >"$out.log" 2>&1 || rc=$?
  [ $rc -eq 0 ] || { echo "$cell: xschem exited with status $rc on $tree/$cell.sch"; return 1; }
  sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$/d' \
    "$(dirname "$out")/$cell.raw.spice" >"$out"
  rm -f "$(dirname "$out")/$cell.raw.spice"
  grep -q "^\.subckt $cell " "$out" || { echo "$cell: netlist has no .subckt line"; return 1; }
}

# Instance name, model and every parameter, per subcircuit, so that a size
# change is caught even where netgen treats the device as a black box.
devices() {
  awk '
    /^\.subckt/ { cell = $2; next }
    /^\.ends/   { cell = ""; next }
    /^[*+.]/ || NF == 0 { next }
    {
      model = ""; params = ""
      for (i = 2; i <= NF; i++) {
        if ($i ~ /=/) params = params " " $i
        else model = $i
      }
      print cell, $1, model params
    }' "$1" | sort
}

# Node names per subcircuit, because benches probe internal nodes by name
# (a wire with no name tag gets a generated one).
nodes() {
  awk '
    /^\.subckt/ { cell = $2; next }
    /^\.ends/   { cell = ""; next }
    /^[*+.]/ || NF == 0 { next }
    {
      last = 0
      for (i = 2; i <= NF; i++) if ($i !~ /=/) last = i
      for (i = 2; i < last; i++) print cell, $i
    }' "$1" | sort -u
}

# ---- comparison -------------------------------------------------------------
status=0
printf '%-24s %6s  %s\n' cell wires result
for cell in "${cells[@]}"; do
  old=$work/old/$cell.spice
  new=$work/new/$cell.spice
  result=""
  netlist "$work/old/xschem" "$cell" "$old" || result="old netlist failed"
  [ -z "$result" ] && { netlist xschem "$cell" "$new" || result="new netlist failed"; }

  if [ -z "$result" ]; then
    netgen -batch lvs "$old $cell" "$new $cell" "$setup" "$work/$cell.out" \
      >"$work/$cell.netgen.log" 2>&1 || true
    if ! grep -q "^Final result: Circuits match uniquely\." "$work/$cell.out" 2>/dev/null; then
      result="netgen: no unique match, see $work/$cell.out"
    elif grep -q "Property errors were found" "$work/$cell.out"; then
      result="netgen: property errors, see $work/$cell.out"
    elif grep -qi "failed pin matching\|pin mismatch" "$work/$cell.out"; then
      result="netgen: pin mismatch, see $work/$cell.out"
    elif [ "$(grep "^\.subckt $cell " "$old")" != "$(grep "^\.subckt $cell " "$new")" ]; then
      result="port order differs"
    elif ! diff <(devices "$old") <(devices "$new") >"$work/$cell.devices.diff"; then
      result="device names or sizes differ, see $work/$cell.devices.diff"
    elif ! diff <(nodes "$old") <(nodes "$new") >"$work/$cell.nodes.diff"; then
      result="node names differ, see $work/$cell.nodes.diff"
    else
      result="Circuits match uniquely"
    fi
  fi

  wires=$(grep -c '^N ' "xschem/$cell.sch" 2>/dev/null || true)
  printf '%-24s %6s  %s\n' "$cell" "${wires:-0}" "$result"
  [ "$result" = "Circuits match uniquely" ] || status=1
done
exit $status
