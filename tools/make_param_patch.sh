#!/usr/bin/env bash
# Writes a deliberate-bug patch that sets one entry of a parameter file: FILE KEY VALUE HEADER_TEXT OUTPUT
set -euo pipefail
file=$1 key=$2 value=$3 header=$4 output=$5
grep -q "^set param($key) " "$file" || { echo "no param($key) in $file" >&2; exit 1; }
scratch=$(mktemp -d)
mkdir -p "$scratch/a/$(dirname "$file")" "$scratch/b/$(dirname "$file")"
cp "$file" "$scratch/a/$file"
sed "s/^set param($key) .*/set param($key) $value/" "$file" > "$scratch/b/$file"
{
    printf '%s\n\n' "$header"
    (cd "$scratch" && diff -u "a/$file" "b/$file" | sed '1,2s/\t.*//')
} > "$output" || true
rm -rf "$scratch"
grep -q "^+set param($key) $value" "$output" || { echo "patch for $key was not written" >&2; exit 1; }
