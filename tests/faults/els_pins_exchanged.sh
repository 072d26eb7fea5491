# deliberate test bug: mishift_els_1 is rebuilt and the pin labels A and EN
# are exchanged in its layout, which lvs must refuse
set -eu
rm -f build/gds/mishift_els_1.gds
make build/gds/mishift_els_1.gds
"${PYTHON_EXE:-python3}" tests/faults/exchange_labels.py build/gds/mishift_els_1.gds A EN
