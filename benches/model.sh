#!/bin/bash
set -euo pipefail

root=$PWD
run=${SIGNOFF_DIR:?model: SIGNOFF_DIR is not set}
header=${SIGNOFF_HEADER:?model: SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?model: SIGNOFF_NETLIST is not set}
for file in "$header" "$netlist" benches/model/ccii_small.sp benches/model/ccii_large.sp benches/model/ccii_tone.sp \
    benches/noise.sp model/ccii_model.spice spice/biquad.spice spice/wispbq.spice; do
    [ -s "$file" ] || { echo "model: $file is missing or empty" >&2; exit 1; }
done

fail() {
    echo "model: $*" >&2
    exit 1
}

# One ngspice run in its own folder. ngspice exits 0 after many failures, so the log is read too. A failed
# gmin or source stepping is only a warning, because ngspice goes on to the next method and says so if
# that fails as well.
simulate() {
    local folder=$1 trouble output
    (cd "$folder" && ngspice -b run.sp > run.log 2>&1) || { tail -n 20 "$folder/run.log" >&2; fail "ngspice failed in $folder"; }
    trouble=$(grep -Ei 'error|failed|abort|singular|timestep too small' "$folder/run.log" | grep -Eiv 'stepping failed' || true)
    if [ -n "$trouble" ]; then
        printf '%s\n' "$trouble" | head -n 5 >&2
        fail "ngspice reported a failure in $folder/run.log"
    fi
    for output in "${@:2}"; do
        [ -s "$folder/$output" ] || fail "$folder/$output was not written"
    done
}

# CONVEYORS
# Each conveyor is cut from the extracted biquad with its own parasitics, fitted on its own, and put back
# as a model into the extracted biquad, so that both filters have the same passives and wiring.
python3 -m bqmeas --dir "$run/cut" conveyors "$netlist" "$root/spice/biquad.spice" > /dev/null \
    || fail "the conveyors could not be cut from the biquad"
names=$(grep -Eo '^x[a-z0-9_]+ .* ccii_[a-z0-9_]+$' "$run/cut/biquad.spice" | awk '{ sub(/^ccii_/, "", $NF); print $NF }')
[ -n "$names" ] || fail "$run/cut/biquad.spice calls no conveyor"

# BLOCK BENCHES AND FIT, per conveyor
# The large-signal deck holds only the two swept conveyors, because every DC point solves the whole deck.
fitted=""
: > "$run/model_params.spice"
: > "$run/ccii_model.spice"
for name in $names; do
    folder=$run/fit_$name
    mkdir -p "$folder/small" "$folder/large" "$folder/tone"
    printf '.include %s\n.include %s\n' "$run/cut/ccii_$name.spice" "$netlist" > "$folder/cells.spice"
    for part in small large tone; do
        sed -e "s|\$SIGNOFF_HEADER|$header|" -e "s|\$SIGNOFF_NETLIST|$folder/cells.spice|" \
            benches/model/ccii_$part.sp > "$folder/$part/run.sp"
    done
    simulate "$folder/small" fit_ac1.txt fit_ac2.txt fit_noise_low1.txt fit_noise_high1.txt fit_noise_low2.txt \
        fit_noise_high2.txt
    simulate "$folder/large" fit_dc1.txt fit_dc2.txt
    simulate "$folder/tone" fit_tone1.txt fit_tone2.txt
    cp "$folder"/small/fit_*.txt "$folder"/large/fit_*.txt "$folder"/tone/fit_*.txt "$folder/"
    fitted+=$(python3 -m bqmeas --dir "$folder" fit --name "$name" --out "$folder/model_params.spice")$'\n' \
        || fail "the fit of conveyor $name failed"
    cat "$folder/model_params.spice" >> "$run/model_params.spice"
    sed -e "s/^\.subckt ccii /.subckt ccii_$name /" -e "s/{ccii_/{ccii_${name}_/g" -e "s/ccii_fitted/ccii_${name}_fitted/g" \
        model/ccii_model.spice >> "$run/ccii_model.spice"
done
if grep -q "^\.subckt ccii " "$run/ccii_model.spice"; then
    fail "a model wrapper kept the name ccii, so it would replace the transistor cell"
fi

# WHOLE FILTER
# Source, load, supply and analyses are those of benches/noise.sp. The model deck defines biquad before
# the bench's netlist, and ngspice keeps the first definition of a subcircuit.
body=$(sed -e '1d' -e '/^\.include /d' -e '/^\.param vdd=/d' benches/noise.sp)
mkdir -p "$run/transistors" "$run/model"
{
    echo "* Whole filter on the transistors, for the model bench"
    echo ".include $header"
    echo ".include $netlist"
    echo ".include $root/spice/wispbq.spice"
    echo "$body"
} > "$run/transistors/run.sp"
{
    echo "* Whole filter on the conveyor model, for the model bench"
    echo ".include $header"
    echo ".include $run/model_params.spice"
    echo ".include $run/ccii_model.spice"
    echo ".include $run/cut/biquad.spice"
    echo ".include $netlist"
    echo ".include $root/spice/wispbq.spice"
    echo "$body"
} > "$run/model/run.sp"
simulate "$run/transistors" ac.txt noise_a.txt noise_b.txt
simulate "$run/model" ac.txt noise_a.txt noise_b.txt
grep -q 'redefinition of .subckt biquad' "$run/model/run.log" || fail "the model deck did not replace biquad"

# FIGURES
figures=""
for folder in model transistors; do
    suffix=""
    [ "$folder" = transistors ] && suffix=_tr
    figures+=$(python3 -m bqmeas --dir "$run/$folder" response ac.txt --vector ha:a$suffix --vector hb:b$suffix)$'\n'
    figures+=$(python3 -m bqmeas --dir "$run/$folder" noise ac.txt noise_a.txt --vector ha:a$suffix)$'\n'
    figures+=$(python3 -m bqmeas --dir "$run/$folder" noise ac.txt noise_b.txt --vector hb:b$suffix)$'\n'
done
value() {
    local found
    found=$(printf '%s\n' "$figures" | awk -v name="$1" '$1 == name && $2 == "=" { print $3 }')
    [ -n "$found" ] || fail "no figure $1"
    echo "$found"
}

python3 -m bqmeas --dir "$run" compare model/ac.txt transistors/ac.txt --vector ha:a --vector hb:b
for name in gain_a_db gain_b_db fc_a_mhz fc_b_mhz noise_a_pa noise_b_pa \
    gain_a_tr_db gain_b_tr_db fc_a_tr_mhz fc_b_tr_mhz noise_a_tr_pa noise_b_tr_pa; do
    echo "$name = $(value "$name")"
done
printf '%s' "$fitted"
