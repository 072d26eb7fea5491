# deliberate test bug, with char_coarse_step.patch: mishift_isolo_1, whose
# output edges are the fastest, is characterised again at ff by the patched
# characteriser, and that Liberty of one cell replaces the committed one
# The other cells are left out to keep the fault's run short.
set -eu
make --no-print-directory build/extracted/stamp
tclsh char/characterise.tcl ff mishift_isolo_1
cp build/lib/mishift_ff.lib lib/mishift_ff.lib
