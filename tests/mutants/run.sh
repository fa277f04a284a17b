#!/usr/bin/env bash
# ==============================================================================
#  run.sh    Plants each mutant in a copy and expects make test to fail
# ==============================================================================

set -euo pipefail
cd "$(dirname "$0")/../.."
root=$PWD
jobs="${JOBS:-$(nproc)}"

work=$(mktemp -d "${TMPDIR:-/tmp}/od_mutants.XXXXXX")
trap 'rm -rf "$work"' EXIT

# Mutants that make test does not catch stay listed in tests/misses
listed_miss() {
    grep -qE "^mutant:$1([[:space:]]|$)" tests/misses
}

# Each mutant names, in a line 'Suites: ...' of its header, the tcltest
# suites that must catch it; those run, as make test does in full in CI
suites_of() {
    sed -n '1,/^--- /p' "$1" | sed -n 's/^Suites: *//p' | head -n 1
}

# ------------------------------------------------------------------------------
#  One mutant
# ------------------------------------------------------------------------------

copy_tree() {
    mkdir -p "$1"
    git ls-files -co --exclude-standard -z | xargs -0 cp --parents -t "$1"
}

plant() {
    local patch=$1 name copy
    name=$(basename "$patch" .patch)
    copy="$work/$name"
    copy_tree "$copy"
    if ! head -n 3 "$patch" | grep -qi 'deliberate test bug'; then
        echo "mutant $name: its first lines do not say that it is a deliberate test bug" > "$copy/verdict"
        return
    fi
    if ! (cd "$copy" && patch -p1 --batch --forward --quiet < "$root/$patch") > "$copy/patch.out" 2>&1; then
        echo "mutant $name: the patch does not apply ($(head -n 1 "$copy/patch.out"))" > "$copy/verdict"
        return
    fi
    local suites
    suites=$(suites_of "$root/$patch")
    if [ -z "$suites" ]; then
        echo "mutant $name: its header names no suites (a line 'Suites: ...')" > "$copy/verdict"
        return
    fi
    local status=0
    (cd "$copy" && OD_SUITES="$suites" make test > test.out 2>&1) || status=$?
    local counts
    counts=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$copy/test.out" | tail -n 1 || true)
    if [ "$status" -ne 0 ] && [[ "$counts" =~ ^[0-9]+\ passed,\ [1-9][0-9]*\ failed$ ]]; then
        echo "caught $name: $counts" > "$copy/verdict"
    elif [ "$status" -ne 0 ]; then
        echo "mutant $name: make test failed without a failing test (exit $status)" > "$copy/verdict"
    else
        echo "missed $name: make test passed ($counts)" > "$copy/verdict"
    fi
}

# ------------------------------------------------------------------------------
#  All mutants, JOBS at a time
# ------------------------------------------------------------------------------

patches=(tests/mutants/*.patch)
if [ ! -e "${patches[0]}" ]; then
    echo "mutants: no patch under tests/mutants"
    exit 1
fi

# A copy without a mutant must pass the same suites, or a failure proves
# nothing
all_suites=$(for patch in "${patches[@]}"; do suites_of "$patch"; done | tr ' ' '\n' | sort -u | tr '\n' ' ')
copy_tree "$work/baseline"
if ! (cd "$work/baseline" && OD_SUITES="$all_suites" make test > test.out 2>&1); then
    tail -n 20 "$work/baseline/test.out"
    echo "mutants: make test fails on an unchanged copy"
    exit 1
fi
echo "baseline: make test passes on an unchanged copy"

running=0
for patch in "${patches[@]}"; do
    plant "$patch" &
    running=$((running + 1))
    if [ "$running" -ge "$jobs" ]; then
        wait -n
        running=$((running - 1))
    fi
done
wait

failed=0
for patch in "${patches[@]}"; do
    name=$(basename "$patch" .patch)
    verdict=$(cat "$work/$name/verdict" 2>/dev/null || echo "mutant $name: no verdict")
    case "$verdict" in
        caught*)
            echo "$verdict" ;;
        missed*)
            if listed_miss "$name"; then
                echo "$verdict (listed miss, does not fail CI)"
            else
                echo "$verdict"
                failed=1
            fi ;;
        *)
            echo "$verdict"
            failed=1 ;;
    esac
done
if [ "$failed" -ne 0 ]; then
    echo "mutants: FAIL"
    exit 1
fi
echo "mutants: every mutant caught or listed"
