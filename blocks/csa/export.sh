#!/bin/sh
# usage: blocks/csa/export.sh [out.spice]
set -eu

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=${1:-$root/build/csa_xschem.spice}
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT

tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT

xschem -n -s -q -x --rcfile "$here/xschemrc" --tcl 'set top_is_subckt 1' \
	-o "$tmp" -N csa.spice "$here/csa.sch" >"$tmp/log" 2>&1 || { cat "$tmp/log" >&2; exit 1; }

# xschem exits 0 on unresolved symbols
if grep -q 'IS MISSING' "$tmp/csa.spice" || ! grep -q '^\.subckt csa VDD VSS IN PRE OUT$' "$tmp/csa.spice"; then
	cat "$tmp/log" >&2
	grep 'IS MISSING' "$tmp/csa.spice" >&2 || true
	echo "export.sh: bad netlist of $here/csa.sch" >&2
	exit 1
fi

mkdir -p "$(dirname "$out")"
{
	echo "* $(xschem -v 2>/dev/null | head -n 1) netlist of blocks/csa/csa.sch"
	sed "s#$root/##" "$tmp/csa.spice"
} >"$out"
