#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# swap.sh  --  lane netlist with chosen blocks swapped to transistors
# ----------------------------------------------------------------------------
# usage: swap.sh OUT BLOCK...   (blocks from circuits/, the rest behavioural)
set -euo pipefail
out=$1
shift
mkdir -p "$(dirname "$out")"

# behavioural file, less the swapped subcircuits
awk -v swapped=" $* " '
    /^\.subckt / { skip = index(swapped, " " $2 " ") > 0 }
    !skip { print }
    /^\.ends/ { skip = 0 }
' tests/behavioural/blocks.sp > "$out"

for block in "$@"; do
    [ -f "circuits/$block.sp" ] || { echo "swap.sh: no circuits/$block.sp" >&2; exit 1; }
    grep -q "^\.subckt $block " "circuits/$block.sp" || { echo "swap.sh: circuits/$block.sp has no .subckt $block" >&2; exit 1; }
    cat "circuits/$block.sp" >> "$out"
done
