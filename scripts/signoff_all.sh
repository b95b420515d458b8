#!/usr/bin/env bash
# Runs the sign-off configurations side by side, sharing the cores, then prints
# each one's output in turn with its wall time. Arguments are CONFIG:CORES pairs.
# Exit status is the worst of the runs.
set -u

out=build/ci
mkdir -p "$out"
names=()
pids=()

for entry in "$@"; do
    config=${entry%%:*}
    cores=${entry##*:}
    name=$(basename "$config" .toml)
    names+=("$name")
    (
        start=$(date +%s)
        signoff run "$config" -j "$cores" >"$out/$name.log" 2>&1
        status=$?
        echo "$status $(( $(date +%s) - start ))" >"$out/$name.status"
        exit $status
    ) &
    pids+=($!)
done

for pid in "${pids[@]}"; do
    wait "$pid"
done

worst=0
for name in "${names[@]}"; do
    echo
    echo "==== signoff run $name"
    cat "$out/$name.log"
    if [ ! -f "$out/$name.status" ]; then
        echo "CI: signoff run $name left no status" >&2
        worst=1
        continue
    fi
    read -r status seconds <"$out/$name.status"
    printf 'CI: %s took %d min %02d s, exit %d\n' "$name" $((seconds / 60)) $((seconds % 60)) "$status"
    [ "$status" -gt "$worst" ] && worst=$status
done
exit "$worst"
