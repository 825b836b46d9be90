#!/usr/bin/env bash
# Rewrites a fault patch with cells/wiring.toml entries that the patched generator routes, so the
# fault's build reaches the check that must catch it. The entries come from one routing in a
# clone of the committed head (slicegen --descend --fresh --descent-rounds 0) and carry no check of their own.
#   usage: tests/faults/refresh_wiring.sh tests/faults/NAME.patch CELL...
set -euo pipefail

patch=$(realpath "$1")
shift
[ $# -gt 0 ] || { echo "refresh_wiring.sh: name the cells that the fault redraws" >&2; exit 2; }
repo=$(git -C "$(dirname "$patch")" rev-parse --show-toplevel)
venv=$repo/.venv
[ -d "$venv/lib/python3.11/site-packages/z3" ] || { echo "refresh_wiring.sh: $venv has no z3 wheel; run make first" >&2; exit 1; }

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
git clone -q "$repo" "$work/copy"
cd "$work/copy"
git apply --exclude=cells/wiring.toml "$patch"
cmake -S generator -B build/fault_generator -DZ3_WHEEL="$venv/lib/python3.11/site-packages/z3" -DCMAKE_BUILD_TYPE=Release >/dev/null
cmake --build build/fault_generator -j 4 --target slicegen >/dev/null
mkdir -p build/gds build/lef
build/fault_generator/slicegen --descend --fresh --descent-rounds 0 --jobs "$#" "$@"

# the header is every line above the first file of the old patch
header=$(awk '/^(--- |diff )/ { exit } { print }' "$patch")
{
    printf '%s\n\n' "$header"
    git diff --no-color
} > "$work/new.patch"
mv "$work/new.patch" "$patch"
echo "refresh_wiring.sh: rewrote $patch"
