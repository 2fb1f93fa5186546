# Attempt variants: build and run them
# Sourced by the attempt scripts, which set root, jobs, work, names, about and
# edits first. Each variant is a copy of the sources with sed edits applied.

# Build one variant in a copy of the sources
prepare() {
    local name=$1 folder=$work/$1
    rm -rf "$folder"
    mkdir -p "$folder"
    tar -C "$root" --exclude=./build --exclude=./.git -cf - . | tar -C "$folder" -xf -
    mkdir -p "$folder/build"
    ln -s "$root/build/venv" "$folder/build/venv"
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

    # Check that the drawn variant matches its schematic
    (cd "$folder" && signoff extract signoff/tia_core.toml tia_core > extract.log 2>&1 && ! grep -q FAIL extract.log) \
        || { echo "attempts: $name: the drawn core does not match its schematic, see $folder/extract.log" >&2; exit 1; }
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
