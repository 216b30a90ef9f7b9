#!/usr/bin/env bash
# Bench study over patched variants

set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root" || exit 1
export PDK=ihp-sg13g2

# Read the study: bench, at, corners, figures, variants and their patches
name=${1:-}
if [ -z "$name" ] || [ ! -f "benches/studies/$name.sh" ]; then
    echo "usage: benches/study.sh NAME, with NAME one of: $(cd benches/studies && ls *.sh | sed 's/\.sh$//' | tr '\n' ' ')"
    exit 2
fi
declare -A patches
source "benches/studies/$name.sh"
study=build/study/$name
parallel=4

# Name the commit under study
commit=$(git rev-parse --short HEAD) || exit 1
echo "$name study of commit $commit"
if [ -n "$(git status --porcelain --untracked-files=no)" ]; then
    echo "note: the work tree has uncommitted changes, which the study leaves out"
fi
rm -rf "$study"
mkdir -p "$study"

# Copy, patch and build each variant
for variant in "${variants[@]}"; do
    folder=$study/$variant
    echo "== $variant: copy commit $commit to $folder"
    mkdir -p "$folder"
    git archive HEAD | tar -x -C "$folder" || { echo "$variant: copy failed"; exit 1; }
    patch_file=${patches[$variant]}
    if [ -n "$patch_file" ]; then
        echo "== $variant: apply $patch_file"
        (cd "$folder" && patch -p1 < "$patch_file") || { echo "$variant: $patch_file does not apply"; exit 1; }
    fi
    echo "== $variant: build the netlists and benches"
    if ! make -C "$folder" --no-print-directory netlists benches > "$folder/build.log" 2>&1; then
        tail -n 20 "$folder/build.log"
        echo "$variant: build failed, see $folder/build.log"
        exit 1
    fi
done

# Run the bench at one corner of one variant
run_corner() {
    local variant=$1 corner=$2
    local folder=$study/$variant
    (cd "$folder" && signoff sim signoff/refbuf.toml "$bench" --corner "$corner" --schematic \
        ${at:+--at "$at"} -j 1 --out "build/signoff/$corner") > "$folder/$corner.log" 2>&1
    local status=$?
    echo $status > "$folder/$corner.status"
    echo "   $variant $corner finished (exit $status)"
}

# Start every run, a few at a time
echo "== run the $bench bench at ${#corners[@]} corners${at:+ with $at}, $parallel at once"
for variant in "${variants[@]}"; do
    for corner in "${corners[@]}"; do
        while [ "$(jobs -rp | wc -l)" -ge "$parallel" ]; do
            wait -n
        done
        echo "   $variant $corner started"
        run_corner "$variant" "$corner" &
    done
done
wait

# Judge each run and collect its figures. signoff sim exits 1 when a row is
# missed, which a variant may well do, so exit 1 counts as a good run
# only when every row line is met or missed.
failed=0
table=()
for variant in "${variants[@]}"; do
    for corner in "${corners[@]}"; do
        log=$study/$variant/$corner.log
        status=$(cat "$study/$variant/$corner.status" 2>/dev/null || echo none)
        problem=""
        if [ "$status" != 0 ] && [ "$status" != 1 ]; then
            problem="exit $status"
        elif grep -q "not measured" "$log"; then
            problem="a figure was not measured"
        elif grep '^row ' "$log" | grep -q -v -e ', met on ' -e ', missed on '; then
            problem="a row line is neither met nor missed"
        elif [ "$status" = 1 ] && ! grep -q '^row .*, missed on ' "$log"; then
            problem="exit 1 without a missed row"
        fi
        line=$(grep "^$bench $corner${at:+ $at}: " "$log")
        row="$variant $corner"
        for figure in "${figures[@]}"; do
            value=$(sed -n "s/.*[:,] $figure=\([^,]*\).*/\1/p" <<< "$line")
            if ! [[ $value =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]]; then
                problem="${problem:+$problem, }no $figure"
                value=-
            fi
            row+=" $value"
        done
        if [ -n "$problem" ]; then
            echo "FAIL  $variant $corner: $problem, see $log"
            failed=1
        fi
        table+=("$row")
    done
done

# Print the table
{
    echo
    echo "commit $commit, schematic netlists${at:+, $at}"
    printf "%-12s %-12s" variant corner
    printf " %12s" "${figures[@]}"
    echo
    for row in "${table[@]}"; do
        set -- $row
        printf "%-12s %-12s" "$1" "$2"
        shift 2
        printf " %12s" "$@"
        echo
    done
} | tee "$study/table.txt"

if [ $failed -ne 0 ]; then
    echo "$name study failed"
    exit 1
fi
echo "$name study done, table in $study/table.txt"
