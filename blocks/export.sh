#!/bin/sh
# usage: blocks/export.sh BLOCK "PORTS" [out.spice], for example blocks/export.sh tia "VDD VSS IN OUT FB"
set -eu

block=$1
ports=$2
here=$(cd "$(dirname "$0")/$block" && pwd)
root=$(cd "$here/../.." && pwd)
out=${3:-$root/build/${block}_xschem.spice}
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT

tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT

xschem -n -s -q -x --rcfile "$here/xschemrc" --tcl 'set top_is_subckt 1' \
	-o "$tmp" -N "$block.spice" "$here/$block.sch" >"$tmp/log" 2>&1 || { cat "$tmp/log" >&2; exit 1; }

# xschem exits 0 on unresolved symbols
if grep -q 'IS MISSING' "$tmp/$block.spice" || ! grep -q "^\.subckt $block $ports\$" "$tmp/$block.spice"; then
	cat "$tmp/log" >&2
	grep 'IS MISSING' "$tmp/$block.spice" >&2 || true
	echo "export.sh: bad netlist of $here/$block.sch" >&2
	exit 1
fi

mkdir -p "$(dirname "$out")"
{
	echo "* $(xschem -v 2>/dev/null | head -n 1) netlist of blocks/$block/$block.sch"
	sed "s#$root/##" "$tmp/$block.spice"
} >"$out"
