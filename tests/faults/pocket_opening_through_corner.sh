# deliberate test bug: mishift_lsup_1 is rebuilt and the ThickGateOx strip
# under its lv pocket is cut away next to the left edge, so that the opening
# also runs through the lower edge there; the stacking check must fail on it
set -eu
rm -f build/gds/mishift_lsup_1.gds
make build/gds/mishift_lsup_1.gds
"${PYTHON_EXE:-python3}" tests/faults/cut_oxide_corner.py build/gds/mishift_lsup_1.gds
