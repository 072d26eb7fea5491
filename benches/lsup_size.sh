#!/bin/sh
# usage: benches/lsup_size.sh PROCESS VDDH VDDL TEMP, for example sf 3.6 1.08 -40
# exit 1 when ngspice fails and 2 when a figure is missing or garbled
set -eu

if [ $# -ne 4 ]; then
    echo "usage: $0 PROCESS VDDH VDDL TEMP" >&2
    exit 64
fi
proc=$1 vddh=$2 vddl=$3 temp=$4
case $proc in tt|ss|ff|sf|fs) ;; *) echo "$0: bad process '$proc'" >&2; exit 64 ;; esac
for v in "$vddh" "$vddl" "$temp"; do
    case $v in ''|*[!0-9.eE+-]*) echo "$0: not a number: '$v'" >&2; exit 64 ;; esac
done
: "${PDK_ROOT:?PDK_ROOT must point at the folder holding ihp-sg13g2}"
export PDK=ihp-sg13g2

root=$(cd "$(dirname "$0")/.." && pwd)
run=$root/build/lsup_size/${proc}_${vddh}_${vddl}_${temp}
mkdir -p "$run"
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$run/.spiceinit"

# the run copy: corner, supplies, temperature, cell path from the run folder
sed -e "s/^\(\.lib cornerMOS[lh]v\.lib\) mos_tt\$/\1 mos_$proc/" \
    -e "s/^\.param vddh=.*/.param vddh=$vddh vddl=$vddl/" \
    -e "s/^\.temp .*/.temp $temp/" \
    -e "s#^\.include \.\./cells/#.include ../../../cells/#" \
    "$root/benches/lsup_size.sp" > "$run/lsup_size.sp"
if [ "$(grep -c "^\.lib cornerMOS[lh]v\.lib mos_$proc\$" "$run/lsup_size.sp")" -ne 2 ]; then
    echo "$0: corner selection not found in the deck" >&2
    exit 1
fi

if ! (cd "$run" && ngspice -b lsup_size.sp > ngspice.log 2>&1); then
    echo "$0: ngspice failed, see $run/ngspice.log" >&2
    exit 1
fi

echo "corner: $proc VDDH=$vddh VDDL=$vddl T=$temp"
tclsh "$root/benches/works.tcl" "$run/ngspice.log"
