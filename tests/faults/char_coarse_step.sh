# deliberate test bug, with char_coarse_step.patch: the ff Liberty is
# characterised again by the patched characteriser and put in place of the
# committed one
set -eu
make --no-print-directory build/lib/mishift_ff.lib CORNERS=ff
cp build/lib/mishift_ff.lib lib/mishift_ff.lib
