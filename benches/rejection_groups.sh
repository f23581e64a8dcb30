#!/bin/bash
# Fundamental rejection of one mismatch sample with the mismatch left on one device group
# at a time. SAMPLE is a run folder of `signoff sim ... fr`, OUT a new folder. Each group
# reruns that sample's own deck and netlist with mm_ok=0 on every device outside it.
set -euo pipefail
sample=$(realpath "$1") out=$(realpath -m "$2") root=$(realpath "$(dirname "$0")/..")
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models

# KIT MODELS
# The kit writes agauss(..., mm_ok != 1 ? 0 : 1), and ngspice draws no number for a sigma
# of 0, so every later device would take another device's draw. A sigma of 1e12 still
# draws and leaves the device at nominal, so each group keeps exactly its own draw.
rm -rf "$out" && mkdir -p "$out/models"
ln -s "$models"/* "$out/models/"
for lib in sg13g2_moslv_mod_mismatch.lib capacitors_mod_mismatch.lib; do
    rm "$out/models/$lib"
    sed 's/(mm_ok != 1 ? 0 : 1)/(mm_ok != 1 ? 1e12 : 1)/g' "$models/$lib" > "$out/models/$lib"
done
grep -q "1e12" "$out/models/sg13g2_moslv_mod_mismatch.lib" || { echo "no mm_ok sigma to replace in the kit" >&2; exit 1; }

# GROUPS
# cell, then the gate nets of a MOS group or the model of the rest
groups=(
    "all:1"
    "none:0"
    "m1_m2:cell==\"core\" && (gate==\"g1\" || gate==\"g2\")"
    "m3_m4:cell==\"core\" && (gate==\"g3\" || gate==\"g4\")"
    "m5_m6:cell==\"core\" && (gate==\"g5\" || gate==\"g6\")"
    "m7_m8:cell==\"core\" && (gate==\"dp\" || gate==\"dn\")"
    "m9:cell==\"core\" && gate==\"vtail\""
    "m10_m11:cell==\"core\" && gate==\"en\""
    "core_cmim:cell==\"core\" && model==\"cap_cmim\""
    "bias_mos:cell==\"bias\" && model ~ /^sg13_lv/"
    "bias_cmim:cell==\"bias\" && model==\"cap_cmim\""
)
osdi=$(printf 'osdi %s\n' "$PDK_ROOT"/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi)

for entry in "${groups[@]}"; do
    name=${entry%%:*} keep=${entry#*:} run="$out/${entry%%:*}"
    mkdir -p "$run"
    awk "
        /^\.subckt doubler_core / { cell = \"core\" }
        /^\.subckt replica_bias / { cell = \"bias\" }
        /^X/ {
            model = \"\"
            for (i = 2; i <= NF; i++) if (\$i ~ /^(sg13_lv_[np]mos|cap_cmim)\$/) { model = \$i; break }
            gate = model ~ /^sg13_lv/ ? \$3 : \"\"
            if (model != \"\" && !($keep)) \$0 = \$0 \" mm_ok=0\"
        }
        { print }" "$sample/cells.spice" > "$run/cells.spice"
    sed "s#$models/#$out/models/#" "$sample/run.sp" > "$run/run.sp"
    printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n%s\n' "$osdi" > "$run/.spiceinit"
    (cd "$run" && SPICE_USERINIT_DIR="$run" ngspice -b run.sp > run.log 2>&1)
    ! grep -qiE "^error|interrupted due to error|timestep too small" "$run/run.log" || { echo "$name: ngspice failed, see $run/run.log" >&2; exit 1; }
    (cd "$root" && SIGNOFF_DIR="$run" "$root/build/venv/bin/python" -m rising_octave.post fr > "$run/post.log")
    echo "$name $(grep -h '^fr_db' "$run/post.log")"
done
