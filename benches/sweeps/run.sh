#!/usr/bin/env bash
# usage: run.sh CORNER RECORD
set -euo pipefail
corner=${1:?corner}
record=${2:?record file}
root=$(pwd)
dir=build/sweeps/$corner
rm -rf "$dir" && mkdir -p "$dir/run"

# MODEL FIT AT THE CORNER
# The model bench fits each conveyor from its block benches; its folder keeps the header, the fitted
# parameters, the model wrappers and the biquad that calls them.
signoff sim signoff/wispbq.toml model --corner "$corner" --samples 0 --out "$dir/fit" > "$dir/fit.log" 2>&1 || true
fit=$root/$dir/fit/spec/model/$corner
for file in header.spice cells.spice model_params.spice ccii_model.spice cut/biquad.spice command.log; do
    [ -s "$fit/$file" ] || { tail -n 20 "$dir/fit.log"; echo "sweeps: the model run left no $file" >&2; exit 1; }
done
grep -E '^[a-z0-9_]+ = ' "$fit/command.log" > "$dir/model_figures.txt"
grep -q '^gain_err_db = ' "$dir/model_figures.txt" || { echo "sweeps: the model bench printed no gain error" >&2; exit 1; }

# FILTER WITH THE MODEL IN PLACE OF THE CONVEYORS
# As in the model bench, biquad is defined before the bench's netlist, and ngspice keeps the first definition.
run=$dir/run
cp "$fit/header.spice" "$run/header.spice"
for file in model_params.spice ccii_model.spice cut/biquad.spice cells.spice; do
    echo ".include $fit/$file"
done > "$run/filter.spice"
echo ".include $root/spice/wispbq.spice" >> "$run/filter.spice"
cp benches/sweeps/*.sp "$run/"
mkdir -p "$run/init"
printf 'set num_threads=1\nset ngbehavior=hsa\nosdi %s\n' "$root/build/model/ccii.osdi" > "$run/init/.spiceinit"

for deck in thd_amplitude intermod noise_spectrum; do
    (cd "$run" && SPICE_USERINIT_DIR="$root/$run/init" ngspice -b "$deck.sp" > "$deck.log" 2>&1) \
        || { tail -n 20 "$run/$deck.log"; echo "sweeps: $deck failed" >&2; exit 1; }
    if grep -qiE '^error|fatal|failed' "$run/$deck.log"; then
        grep -iE '^error|fatal|failed' "$run/$deck.log" | head; echo "sweeps: $deck reported an error" >&2; exit 1
    fi
done

# TRANSISTORS AT THE SAME CORNER, for one point of the THD sweep
signoff sim signoff/wispbq.toml thd --corner "$corner" --samples 0 --out "$dir/thd" > "$dir/thd.log" 2>&1 || true
grep -hE '^thd_[ab]_db = ' "$dir/thd/spec/thd/$corner/post.log" > "$dir/thd_transistors.txt" \
    || { tail -n 20 "$dir/thd.log"; echo "sweeps: the transistors' thd bench printed no THD" >&2; exit 1; }

# MEASUREMENTS
measure() { python3 -m bqmeas --dir "$run" "$@"; }
peaks="1u 2u 5u 10u 15u 20u 25u 30u 35u 40u"
for range in a b; do
    tone=$(awk '{print $3}' "$run/tone_$range.txt")
    points=()
    for peak in $peaks; do points+=(--point "${peak%u}e-6" "thd_${range}_$peak"); done
    measure amplitude --vector iout --freq "$tone" --periods 8 "${points[@]}" --name "$range" \
        --out "$dir/amplitude_$range.txt" > "$dir/amplitude_$range.log"
    centre=$(awk '{printf "%d", $3/1e6 + 0.5}' "$run/centre_$range.txt")
    for peak in 2.5u 5u 10u; do
        measure intermod "imd_${range}_$peak" --vector iout --base 1e6 --tone $((centre - 1)) $((centre + 1)) \
            --periods 2 --drive "${peak%u}e-6" --name "$range" > "$dir/intermod_${range}_$peak.log"
    done
    measure noise ac.txt "noise_$range.txt" --vector "h$range:$range" > "$dir/noise_$range.log"
done

# RECORD
python3 benches/sweeps/record.py "$dir" "$corner" "make sweeps SWEEP_CORNER=$corner" > "$record"
