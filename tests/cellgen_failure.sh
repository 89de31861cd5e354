#!/usr/bin/env bash
# A cell that finds no layout within the solver's rlimit leaves no file behind.
set -u
cellgen=$1 source=$2 work=$3
rm -rf "$work"
mkdir -p "$work"
sed -e "s/^width_rlimit = .*/width_rlimit = 1000/" -e 's/^max_widen = .*/max_widen = 1/' "$source/tech/em12t.toml" > "$work/tight.toml"
if "$cellgen" --tech "$work/tight.toml" --out "$work/out" --site "$source/cells/em12t_inv_1.spice" "$source/cells/em12t_and2_1.spice" 2> "$work/stderr"; then
    echo "expected a failure"
    exit 1
fi
grep -q "no routable layout\|rlimit" "$work/stderr" || { echo "no clear error:"; cat "$work/stderr"; exit 1; }
if [ -e "$work/out" ]; then
    echo "files were written:"
    find "$work/out"
    exit 1
fi
# A filler needs a name and a whole number of sites.
for bad in em12t_fill_1 :1 em12t_fill_1:0 em12t_fill_1:two em12t_fill_1:2x; do
    if "$cellgen" --tech "$source/tech/em12t.toml" --out "$work/fill" --fill "$bad" 2> /dev/null; then
        echo "--fill $bad was taken"
        exit 1
    fi
done
[ -e "$work/fill" ] && { echo "a garbled --fill wrote files"; exit 1; }
echo "failed cleanly: $(head -1 "$work/stderr")"
