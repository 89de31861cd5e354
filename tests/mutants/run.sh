#!/usr/bin/env bash
# Applies one mutant to a copy of the tree and runs the cases written to catch it there. Prints
# "caught" and exits 0 when the cases fail on the copy, "survived" and exits 1 when they pass.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
name=${1:?usage: tests/mutants/run.sh NAME}
[ -f "$root/tests/mutants/$name.patch" ] || { echo "no mutant $name" >&2; exit 2; }

copy=$(mktemp -d -t "mutant_${name}_XXXXXX")
rsync -a --exclude build --exclude .git "$root/" "$copy/"
cd "$copy"
patch -p1 --quiet < "tests/mutants/$name.patch"

case $name in
    compacted_form_self) filter=Placer.NfetBesidePfetLeavesAnOpenGap ;;
    compact_cut_left) filter=Placer.CutColumnKeepsItsDistanceOnEitherSide ;;
    landing_side_margin) filter=Access.PinLandingHalfASpaceFromTheSideIsTaken ;;
    node_charge_one_point) filter= ;;
    *) echo "no cases named for mutant $name" >&2; exit 2 ;;
esac

# A mutant that does not build stops here, so it is never counted as caught.
if [ -n "$filter" ]; then
    cmake -S . -B build -DCMAKE_BUILD_TYPE=Release > /dev/null
    cmake --build build -j "${JOBS:-2}" --target unit_tests > build.log 2>&1 || { tail -20 build.log; exit 2; }
    run() { build/unit_tests --gtest_filter="$filter"; }
else
    run() { python3 tests/test_study.py; }
fi

if run > "$copy/cases.log" 2>&1; then
    echo "$name: survived (log in $copy/cases.log)"
    exit 1
fi
grep -E "^(FAIL|\[  FAILED  \])" "$copy/cases.log" | sort -u || true
echo "$name: caught (log in $copy/cases.log)"
