#!/usr/bin/env bash
# ==============================================================================
#  run.sh    Runs the trng_meta_x1 review decks into a run folder
# ==============================================================================
set -euo pipefail

usage() {
    echo "usage: $0 RUN_FOLDER [case3|case4|case5 ...]" >&2
    exit 2
}
[ $# -ge 1 ] || usage

bench=$(cd "$(dirname "$0")" && pwd)
run_folder=$1
shift
cases=("$@")
[ ${#cases[@]} -gt 0 ] || cases=(case3 case4 case5)

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
export OMP_NUM_THREADS=1

# ------------------------------------------------------------------------------
#  Decks and figures
# ------------------------------------------------------------------------------

declare -A deck=(
    [case3]=case3_trng_offset
    [case4]=case4_trng_latch_charge
    [case5]=case5_trng_latch_glitch
)

declare -A figures=(
    [case3]="case3_samples case3_offset_mean_mv case3_offset_sigma_mv
             case3_offset_max_abs_mv case3_cdiff_ff case3_ktc_diff_mv
             case3_ktc_node_mv case3_sigma_over_ktc case3_beyond_3ktc_fraction
             case3_beyond_6ktc_fraction case3_ones_share_zero_offset
             case3_unresolved_runs case3_samples_at_range_edge"
    [case4]="case4_q_00_fc case4_q_01_fc case4_q_11_fc case4_q_10_fc
             case4_q_00_repeat_fc case4_spread_pct case4_toggle_excess_fc
             case4_history_00_fc case4_halving_change_fc case4_bits_ok"
    [case5]="case5_vd_equalised_1mv_mv case5_vd_equalised_0p1mv_mv
             case5_r_dip_1mv_pct case5_rn_rise_1mv_pct case5_r_dip_0p1mv_pct
             case5_rn_rise_0p1mv_pct case5_set_n_min_1mv_v case5_reset_n_min_1mv_v
             case5_set_n_min_0p1mv_v case5_reset_n_min_0p1mv_v
             case5_pair_equalised_v case5_gate_at_metastable_v
             case5_latch_at_metastable_pct case5_stuck_level_limit_v
             case5_stuck_margin_mv
             case5_tres_1mv_ps case5_tres_0p1mv_ps case5_worst_excursion_pct
             case5_bits_ok"
)

# A clipped bisection or a pair that resolved the wrong way makes the other
# figures of that deck meaningless, so these must hold exactly.
declare -A required=(
    [case3_samples_at_range_edge]=0
    [case4_bits_ok]=1
    [case5_bits_ok]=1
)

for name in "${cases[@]}"; do
    [ -n "${deck[$name]:-}" ] || { echo "unknown case: $name" >&2; usage; }
done

# ------------------------------------------------------------------------------
#  Run folder
# ------------------------------------------------------------------------------

mkdir -p "$run_folder"
run_folder=$(cd "$run_folder" && pwd)
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run_folder/"

simulate() {
    local name=$1 start=$SECONDS status=0
    (cd "$run_folder" && ngspice -b "$bench/${deck[$name]}.sp" >"$name.log" 2>&1) || status=$?
    echo "$name: ngspice exit $status after $((SECONDS - start)) s" >"$run_folder/$name.status"
    return $status
}

# ------------------------------------------------------------------------------
#  Simulation, at most two ngspice processes
# ------------------------------------------------------------------------------

background=()
foreground=()
for name in "${cases[@]}"; do
    if [ "$name" = case3 ]; then background+=("$name"); else foreground+=("$name"); fi
done

failed=0
pid=""
if [ ${#background[@]} -gt 0 ]; then
    simulate case3 &
    pid=$!
fi
for name in "${foreground[@]}"; do
    simulate "$name" || failed=1
done
if [ -n "$pid" ]; then
    wait "$pid" || failed=1
fi

# ------------------------------------------------------------------------------
#  Checks
# ------------------------------------------------------------------------------

number='[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?'
: >"$run_folder/figures.txt"
for name in "${cases[@]}"; do
    log=$run_folder/$name.log
    cat "$run_folder/$name.status"
    grep -q 'exit 0 ' "$run_folder/$name.status" || failed=1

    # ngspice keeps going after a failed control statement and still exits 0
    if grep -Ein 'error|fatal|out of interval|no such vector|invalid' "$log" >&2; then
        echo "$name: errors in $log" >&2
        failed=1
    fi

    for figure in ${figures[$name]}; do
        line=$(grep -E "^${figure}[[:space:]]+=[[:space:]]*${number}[[:space:]]*$" "$log" | tail -n 1 || true)
        if [ -z "$line" ]; then
            echo "$name: figure $figure missing or not a number" >&2
            failed=1
            continue
        fi
        value=$(echo "$line" | sed -E 's/^[^=]*=[[:space:]]*//')
        printf '%-32s = %s\n' "$figure" "$value" >>"$run_folder/figures.txt"
        if [ -n "${required[$figure]:-}" ] &&
           ! awk -v a="$value" -v b="${required[$figure]}" 'BEGIN { exit !(a + 0 == b + 0) }'; then
            echo "$name: $figure = $value, must be ${required[$figure]}" >&2
            failed=1
        fi
    done
done

cat "$run_folder/figures.txt"
if [ $failed -ne 0 ]; then
    echo "review decks: FAIL" >&2
    exit 1
fi
echo "review decks: PASS"
