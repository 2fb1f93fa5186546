#!/usr/bin/env bash
# Recorded attempts at an open row
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
study=${1:?usage: scripts/attempts.sh bandwidth|headroom}
jobs=${JOBS:-3}
work=$root/build/attempts/$study

# Variants: a description and sed edits of the core, bias and layout
# The layout table follows the core, so that the extracted core is the variant.
names=(committed attempt1 attempt2 attempt3)
declare -A about edits
about[committed]="the design as committed"
edits[committed]=""
case $study in
bandwidth)
    about[attempt1]="VCAS current term raised from 3 IBIAS/10 to 7 IBIAS/10, so that MP1 keeps more source-drain voltage at the fast corners"
    edits[attempt1]="circuits/tia_bias.spice|s/^(xmnc VCAS IBN NR VSSA sky130_fd_pr__nfet_01v8) w=1.5 /\\1 w=3.5 /"
    about[attempt2]="MP3 at 0.2 um and 48 um, for more output resistance of the cascode"
    edits[attempt2]="circuits/tia_core.spice|s/^(xmp3 VO VCAS fold VDDA sky130_fd_pr__pfet_01v8) w=36 l=0.15 nf=9/\\1 w=48 l=0.2 nf=12/;layout/tia_core.tcl|s/^(    mp3   \\{pfet_01v8 +)4 +0.15 9\\}/\\14    0.2  12}/"
    about[attempt3]="CF cut from 5.7 to 5.3 um and the input capacitor cut from 8 to 2 um, about 10 fF"
    edits[attempt3]="circuits/tia_core.spice|s/^(xcf FB IN sky130_fd_pr__cap_mim_m3_1) w=5.7 l=5.7/\\1 w=5.3 l=5.3/;circuits/tia_core.spice|s/^xcin IN VSSA sky130_fd_pr__cap_mim_m3_1 w=8 l=8/xcin IN VSSA sky130_fd_pr__cap_mim_m3_1 w=2 l=2/;layout/tia_core.tcl|s/^(    cf    \\{cap_mim_m3_1 +)5.7 +5.7 +1\\}/\\15.3  5.3  1}/;layout/tia_core.tcl|s/^(    cin   \\{cap_mim_m3_1 +)8 +8 +1\\}/\\12    2    1}/"
    ;;
headroom)
    about[attempt1]="VCAS current term raised from 3 IBIAS/10 to 4 IBIAS/10, which lowers VCAS and with it the fold node"
    edits[attempt1]="circuits/tia_bias.spice|s/^(xmnc VCAS IBN NR VSSA sky130_fd_pr__nfet_01v8) w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58/\\1 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58/"
    about[attempt2]="MP3 widened from 36 to 44 um, so that it needs less source-gate voltage for the fold current"
    edits[attempt2]="circuits/tia_core.spice|s/^(xmp3 VO VCAS fold VDDA sky130_fd_pr__pfet_01v8) w=36 l=0.15 nf=9 ad=5.22 as=5.8 pd=40.32 ps=46.4/\\1 w=44 l=0.15 nf=11 ad=6.38 as=6.96 pd=49.28 ps=55.68/;layout/tia_core.tcl|s/^(    mp3   \\{pfet_01v8 +)4 +0.15 9\\}/\\14    0.15 11}/"
    about[attempt3]="MP1 widened from 80 to 90 um (18 fingers), for less Vdsat at the same current"
    edits[attempt3]="circuits/tia_core.spice|s/^(xmp1 fold IN VDDA VDDA sky130_fd_pr__pfet_01v8) w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22/\\1 w=90 l=0.15 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8/;layout/tia_core.tcl|s/^(    mp1   \\{pfet_01v8 +)5 +0.15 16\\}/\\15    0.15 18}/"
    ;;
*)
    echo "attempts: no study $study" >&2
    exit 1
    ;;
esac

# Build one variant in a copy of the sources
prepare() {
    local name=$1 folder=$work/$1
    rm -rf "$folder"
    mkdir -p "$folder"
    tar -C "$root" --exclude=./build --exclude=./.git -cf - . | tar -C "$folder" -xf -
    local edit file expr
    IFS=';' read -ra list <<< "${edits[$name]}"
    for edit in "${list[@]}"; do
        [ -n "$edit" ] || continue
        file=${edit%%|*}
        expr=${edit#*|}
        cp "$folder/$file" "$folder/$file.before"
        sed -E -i "$expr" "$folder/$file"
        if cmp -s "$folder/$file" "$folder/$file.before"; then
            echo "attempts: $name: the edit of $file changed nothing" >&2
            exit 1
        fi
        rm "$folder/$file.before"
    done
    echo "attempts: $name: drawing the core"
    (cd "$folder" && make build/layout/tia_core.gds build/schematic/tia_core.spice > build.log 2>&1) \
        || { echo "attempts: $name: the build failed, see $folder/build.log" >&2; exit 1; }
}

# Run one bench in a variant and print the named figure
figure() {
    local name=$1 config=$2 bench=$3 corner=$4 key=$5 value
    shift 5
    local log=$work/$name/$bench.$corner.log
    if [ ! -f "$log" ]; then
        (cd "$work/$name" && signoff sim "$config" "$bench" --corner "$corner" --samples 0 -j "$jobs" "$@" > "$log" 2>&1) || true
    fi
    value=$(grep -E "^$bench $corner${AT:+ $AT}: " "$log" | head -n 1 | sed 's/^[^:]*: //' | tr ',' '\n' | sed -n "s/^ *$key=//p" | head -n 1)
    [ -n "$value" ] || { echo "attempts: $name: no $key from $bench at $corner, see $log" >&2; exit 1; }
    echo "$value"
}

# Run one row's mismatch samples in a variant and print its worst figure
worst_sample() {
    local name=$1 config=$2 bench=$3 corner=$4 row=$5 value
    shift 5
    local log=$work/$name/$bench.$corner.mismatch.log
    if [ ! -f "$log" ]; then
        (cd "$work/$name" && signoff sim "$config" "$bench" --corner "$corner" --samples 30 -j "$jobs" "$@" > "$log" 2>&1) || true
    fi
    value=$(sed -n -E "s/^row $row, [a-z ]+: ([-+0-9.e]+) .*/\\1/p" "$log" | head -n 1)
    [ -n "$value" ] || { echo "attempts: $name: no worst sample of $row at $corner, see $log" >&2; exit 1; }
    echo "$value"
}

mkdir -p "$work"
declare -A result
for name in "${names[@]}"; do
    prepare "$name"
    echo "attempts: $name: simulating"
    result[$name.pm]=$(AT=cpd=0.1p figure "$name" signoff/hemlock.toml loop ss_cold_rclow pm_deg --at cpd=0.1p)
    result[$name.pm_mismatch]=$(worst_sample "$name" signoff/hemlock.toml loop ss_cold_rclow phase_margin_mismatch_rclow --at cpd=0.1p)
    result[$name.mp1]=$(figure "$name" signoff/hemlock_schematic.toml headroom ff_hot mp1_margin_20u_v)
    result[$name.mp3]=$(figure "$name" scripts/crossings_schematic.toml headroom fs_hot mp3_margin_20u_v)
    case $study in
    bandwidth)
        result[$name.bw_hot]=$(figure "$name" scripts/crossings.toml ac ff_hot_rchigh bw_mhz)
        result[$name.bw_cold]=$(figure "$name" scripts/crossings.toml ac ff_cold_rchigh bw_mhz)
        ;;
    headroom)
        result[$name.mp1_mismatch]=$(worst_sample "$name" signoff/hemlock_schematic.toml headroom ff_hot mp1_headroom_20u_mismatch)
        result[$name.power]=$(figure "$name" signoff/hemlock.toml power tt active_mw)
        ;;
    esac
done

# Write one record for each attempt
for name in attempt1 attempt2 attempt3; do
    number=${name#attempt}
    case $study in
    bandwidth)
        out=doc/runs/bandwidth_rchigh_attempt$number.md
        title="Bandwidth with fast transistors and high passives, attempt $number"
        ;;
    headroom)
        out=doc/runs/mp1_headroom_attempt$number.md
        title="MP1 headroom under mismatch at ff_hot, attempt $number"
        ;;
    esac
    {
        echo "# $title"
        echo
        echo "Generated by scripts/attempts.sh $study (make $study-attempts). The attempt is ${about[$name]}."
        echo "Each variant is a copy of the sources with the edit applied, its core drawn again by layout/tia_core.tcl, and run by"
        echo "\`signoff sim\`: loop at ss_cold_rclow with 0.1 pF (signoff/hemlock.toml, nominal and 30 mismatch samples) on the"
        echo "extracted core, and headroom with 20 uA at ff_hot (signoff/hemlock_schematic.toml) and fs_hot"
        echo "(scripts/crossings_schematic.toml) on the schematic. $( [ "$study" = bandwidth ] \
            && echo "ac runs at ff_hot_rchigh and ff_cold_rchigh (scripts/crossings.toml) on the extracted core." \
            || echo "headroom runs 30 mismatch samples at ff_hot, and power runs at tt on the extracted core.")"
        echo
        echo "| Figure | Limit | As committed | Attempt $number |"
        echo "|---|---|---|---|"
        if [ "$study" = bandwidth ]; then
            echo "| Bandwidth at ff_hot_rchigh, MHz | at least 180 | ${result[committed.bw_hot]} | ${result[$name.bw_hot]} |"
            echo "| Bandwidth at ff_cold_rchigh, MHz | at least 180 | ${result[committed.bw_cold]} | ${result[$name.bw_cold]} |"
        fi
        echo "| Phase margin at ss_cold_rclow, 0.1 pF, deg | at least 50 | ${result[committed.pm]} | ${result[$name.pm]} |"
        echo "| Least of 30 mismatch samples of that margin, deg | at least 50 | ${result[committed.pm_mismatch]} | ${result[$name.pm_mismatch]} |"
        echo "| MP1 beyond Vdsat at ff_hot, 20 uA, V | at least 0.05 | ${result[committed.mp1]} | ${result[$name.mp1]} |"
        if [ "$study" = headroom ]; then
            echo "| Least of 30 mismatch samples of that headroom, V | at least 0.05 | ${result[committed.mp1_mismatch]} | ${result[$name.mp1_mismatch]} |"
        fi
        echo "| MP3 beyond Vdsat at fs_hot, 20 uA, V | at least 0.05 | ${result[committed.mp3]} | ${result[$name.mp3]} |"
        if [ "$study" = headroom ]; then
            echo "| Active power at tt, mW | at most 3.6 | ${result[committed.power]} | ${result[$name.power]} |"
        fi
    } > "$out"
    echo "attempts: wrote $out"
done
