# deliberate test bug: mishift_els_1 is rebuilt and the Metal1 over the
# drain contacts of MN2 is erased in its layout, which cuts mo from MN2's
# drain and must fail lvs
set -eu
rm -f build/gds/mishift_els_1.gds
make build/gds/mishift_els_1.gds
boxes=$(tclsh tests/faults/drain_box.tcl mishift_els_1 mo XMN2)
echo "$boxes" | while read -r box; do
    "${PYTHON_EXE:-python3}" tests/faults/erase_metal1.py build/gds/mishift_els_1.gds $box
done
