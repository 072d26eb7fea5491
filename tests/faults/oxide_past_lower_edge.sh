# deliberate test bug: mishift_lsup_1 is rebuilt and its ThickGateOx at the
# lower-right corner is drawn further below the lower edge, where it comes
# too close to the lv devices and the guard ring of a flipped pocket cell at
# some site offsets; the stacking check must fail on it
set -eu
rm -f build/gds/mishift_lsup_1.gds
make build/gds/mishift_lsup_1.gds
"${PYTHON_EXE:-python3}" tests/faults/extend_oxide_below.py build/gds/mishift_lsup_1.gds
