#!/bin/sh
# ---------------------------------------------------------------------------
# even_mode_bypass.sh  even-mode bench on a planted single cascode bypass
# ---------------------------------------------------------------------------
#
# Runs even_mode at one corner (typical unless named) on a copy of the
# committed tree with even_mode_bypass.patch applied. It exits 0 only when
# the bench misses its row, because the patch must make it fail.

set -eu

corner=${1:-typical}
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d /tmp/even_mode_bypass.XXXXXX)

# copy and plant
git -C "$root" archive HEAD | tar -x -C "$work"
cd "$work"
git apply --verbose "$root/tests/faults/even_mode_bypass.patch"
make netlists > netlists.log 2>&1 || { cat netlists.log; exit 1; }

# The patch plants the output quad's bypass in its schematic, so the core
# runs from its schematic here, not from its extraction.
signoff sim signoff/dhatu_drive.toml even_mode --corner "$corner" -j 1 \
    --schematic --out "$work/out" | tee run.log

ratio=$(sed -n 's/.*[ ,]ring_ratio=\([0-9.eE+-]*\).*/\1/p' run.log | head -n 1)
if [ -z "$ratio" ]; then
    echo "even_mode_bypass: no ring_ratio in the run; see $work"
    exit 1
fi
if awk -v ratio="$ratio" 'BEGIN { exit !(ratio > 0.3) }'; then
    echo "even_mode_bypass: ring_ratio $ratio at $corner, above 0.3: the bench fails as it must"
else
    echo "even_mode_bypass: ring_ratio $ratio at $corner, within 0.3: the planted bypass was not caught"
    exit 1
fi
