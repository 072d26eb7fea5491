#!/bin/sh
set -eu

if [ $# -ne 4 ]; then
    echo "usage: $0 PROCESS VDDH VDDL TEMPERATURE, for example sf 3.6 1.08 -40" >&2
    exit 64
fi
process=$1 vddh=$2 vddl=$3 temperature=$4
case $process in tt|ss|ff|sf|fs) ;; *) echo "$0: bad process '$process'" >&2; exit 64 ;; esac
for value in "$vddh" "$vddl" "$temperature"; do
    case $value in ''|*[!0-9.eE+-]*) echo "$0: not a number: '$value'" >&2; exit 64 ;; esac
done
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"
export PDK=ihp-sg13g2

root=$(cd "$(dirname "$0")/.." && pwd)
run=$root/build/lsup_size/${process}_${vddh}_${vddl}_${temperature}
mkdir -p "$run"
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$run/.spiceinit"

# corner, supplies, temperature and the cell's path from the run folder
sed -e "s/^\(\.lib cornerMOS[lh]v\.lib\) mos_tt\$/\1 mos_$process/" \
    -e "s/^\.param vddh=.*/.param vddh=$vddh vddl=$vddl/" \
    -e "s/^\.temp .*/.temp $temperature/" \
    -e "s#^\.include \.\./cells/#.include ../../../cells/#" \
    "$root/benches/lsup_size.sp" > "$run/lsup_size.sp"
if [ "$(grep -c "^\.lib cornerMOS[lh]v\.lib mos_$process\$" "$run/lsup_size.sp")" -ne 2 ]; then
    echo "$0: corner selection not found in the deck" >&2
    exit 1
fi

if ! (cd "$run" && ngspice -b lsup_size.sp > ngspice.log 2>&1); then
    echo "$0: ngspice failed, see $run/ngspice.log" >&2
    exit 1
fi

echo "corner: $process VDDH=$vddh VDDL=$vddl T=$temperature"
tclsh "$root/benches/works.tcl" "$run/ngspice.log"
