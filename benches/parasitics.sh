#!/bin/sh
set -eu

if [ $# -ne 0 ]; then
    echo "usage: $0" >&2
    exit 64
fi
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"
export PDK=ihp-sg13g2

root=$(cd "$(dirname "$0")/.." && pwd)
kit_cdl=$PDK_ROOT/$PDK/libs.ref/sg13g2_io/cdl/sg13g2_io.cdl
run=$root/build/parasitics/$(date +%Y%m%d-%H%M%S)-$$
mkdir -p "$run"
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$run/.spiceinit"

fail() {
    echo "$0: $*" >&2
    exit 1
}

# one subcircuit under a new name, after its port order is checked
# CDL devices become instances of the kit's MOS subcircuits. Its substrate
# node sub! is VSS, so the ptap1 tie between the two is dropped.
take() {
    netlist=$1 cell=$2 ports=$3 name=$4 out=$5
    [ -r "$netlist" ] || fail "cannot read $netlist"
    if ! awk -v cell="$cell" -v ports="$ports" -v name="$name" '
        tolower($1) == ".subckt" && $2 == cell {
            found = 1
            inside = 1
            header = $3
            for (i = 4; i <= NF; i++) {
                header = header " " $i
            }
            if (header != ports) {
                print "ports of " cell " are \"" header "\", not \"" ports "\"" > "/dev/stderr"
                misordered = 1
                exit 1
            }
            print ".subckt " name " " ports
            next
        }
        !inside { next }
        tolower($1) == ".ends" {
            print ".ends " name
            inside = 0
            next
        }
        /^[*]/ || tolower($0) ~ /ptap1/ { next }
        {
            line = $0
            gsub(/sub!/, "vss", line)
            gsub(/ \/ /, " ", line)
            if (line ~ /^[Mm]/) {
                line = "X" line
            }
            print line
            devices++
        }
        END {
            if (misordered) {
                exit 1
            }
            if (!found || inside || !devices) {
                print "no complete subcircuit " cell " with devices" > "/dev/stderr"
                exit 1
            }
        }
    ' "$netlist" > "$out"; then
        fail "cannot take $cell out of $netlist"
    fi
}

# fresh extractions of both cells
for pair in "mishift mishift_lsup_1" "kit sg13g2_LevelUp"; do
    set -- $pair
    rm -f "$root/build/extracted/$2.spice"
    if ! (cd "$root" && signoff extract "signoff/$1.toml" "$2") > "$run/extract_$2.log" 2>&1; then
        cat "$run/extract_$2.log" >&2
        fail "signoff extract signoff/$1.toml $2 failed (make all draws build/gds)"
    fi
    [ -s "$root/build/extracted/$2.spice" ] || fail "signoff extract wrote no build/extracted/$2.spice"
done

take "$root/cells/mishift_lsup_1.spice" mishift_lsup_1 "A Y VDDH VDDL VSS" \
    mishift_lsup_1_schematic "$run/mishift_lsup_1.schematic.spice"
take "$root/build/extracted/mishift_lsup_1.spice" mishift_lsup_1 "A Y VDDH VDDL VSS" \
    mishift_lsup_1_extracted "$run/mishift_lsup_1.extracted.spice"
take "$kit_cdl" sg13g2_LevelUp "i iovdd o vdd vss" \
    sg13g2_LevelUp_schematic "$run/sg13g2_LevelUp.schematic.spice"
take "$root/build/extracted/sg13g2_LevelUp.spice" sg13g2_LevelUp "i iovdd o vdd vss" \
    sg13g2_LevelUp_extracted "$run/sg13g2_LevelUp.extracted.spice"
cp "$root/build/extracted/mishift_lsup_1.spice" "$run/mishift_lsup_1.spice"
cp "$root/benches/parasitics.sp" "$run/parasitics.sp"

if ! (cd "$run" && ngspice -b parasitics.sp > ngspice.log 2>&1); then
    fail "ngspice failed, see $run/ngspice.log"
fi

echo "run: $run"
echo
if ! tclsh "$root/benches/ratios.tcl" "$run/ngspice.log" "$run/mishift_lsup_1.spice" mishift_lsup_1; then
    fail "no complete set of figures in $run/ngspice.log"
fi
