#!/usr/bin/env bash
# Block benches at the crossings of the specification's ranges, two at a time, then the table of doc/notes/crossings.md
set -u
cd "$(dirname "$0")/.."

config=benches/crossings.toml
runs=build/crossings
corners=(ss_cold ff_hot_lv ss_bcs ff_wcs)
# longest first, so the last two runs end close together
benches=(chain vco div4 c2c div8 pfd_cp outgate div4_ctrl refdiv2 vwin)
parallel=${CROSSINGS_PARALLEL:-2}
signoff=${SIGNOFF:-signoff}

# one bench at one corner
# signoff empties its --out folder, so the log and the CPU time are kept beside it.
run_one() {
    local corner=$1 bench=$2
    local folder=$runs/$corner
    local status=0 user system wall
    local TIMEFORMAT="%U %S %R"
    mkdir -p "$folder"
    rm -f "$folder/$bench.log" "$folder/$bench.time" "$folder/$bench.run"

    { time "$signoff" sim "$config" "$bench" --corner "$corner" --out "$folder/$bench" \
        > "$folder/$bench.log" 2>&1 < /dev/null; } 2> "$folder/$bench.time" || status=$?

    read -r user system wall < "$folder/$bench.time" || true
    printf 'exit %s\nuser_s %s\nsystem_s %s\nwall_s %s\n' "$status" "${user:-none}" "${system:-none}" "${wall:-none}" \
        > "$folder/$bench.run"
    echo "$corner $bench: exit $status, ${user:-no} s user CPU"
}

# state of the tree that was run
# The fingerprint covers tracked changes and the drawn divider, and is taken again at the end, so a
# tree that changed while the benches ran is seen in the table.
fingerprint() {
    { git diff HEAD; sha1sum build/layout/*.gds; } 2>&1 | sha1sum | cut -c1-12
}
mkdir -p "$runs"
{
    echo "commit $(git log -1 --format=%h)"
    if [ -n "$(git status --porcelain --untracked-files=no)" ]; then echo "changes uncommitted"; else echo "changes none"; fi
    echo "before $(fingerprint)"
} > "$runs/commit.txt"

# at most $parallel runs at once (two unless CROSSINGS_PARALLEL says), each ngspice single-threaded
active=0
for corner in "${corners[@]}"; do
    for bench in "${benches[@]}"; do
        run_one "$corner" "$bench" &
        active=$((active + 1))
        if [ "$active" -ge "$parallel" ]; then
            wait -n || true
            active=$((active - 1))
        fi
    done
done
wait
echo "after $(fingerprint)" >> "$runs/commit.txt"

python3 benches/crossings_table.py --config "$config" --runs "$runs" --note doc/notes/crossings.md
