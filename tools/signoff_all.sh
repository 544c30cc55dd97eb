#!/usr/bin/env bash
# Sign off every configuration at once
set -u
mkdir -p build/logs
started=$(date +%s)

# Jobs that each configuration's run may start at once. signoff counts every bench as one job and starts the flow
# bench after the block, model and logic benches, so giera takes 8 jobs to reach it early, and cml_div's few benches
# take 1. The flow bench routes on 3 threads.
cores_of() {
    case $1 in
        giera) echo 8 ;;
        cml_div) echo 1 ;;
        *) echo "signoff: no core count for configuration $1" >&2; return 1 ;;
    esac
}

# Priority of each configuration's run. giera's lane benches are the longest path of CI, so cml_div, which has time
# to spare, yields its core to them.
nice_of() {
    case $1 in
        giera) echo 0 ;;
        cml_div) echo 10 ;;
        *) echo "signoff: no priority for configuration $1" >&2; return 1 ;;
    esac
}

# Start every configuration in the background
configs=()
pids=()
for config in signoff/*.toml; do
    case $config in *.limits.toml) continue ;; esac
    name=$(basename "$config" .toml)
    cores=$(cores_of "$name") || exit 1
    niceness=$(nice_of "$name") || exit 1
    echo "signoff: starting $config on $cores cores at niceness $niceness"
    (
        begin=$(date +%s)
        nice -n "$niceness" signoff run -j "$cores" "$config" > "build/logs/signoff-$name.log" 2>&1
        status=$?
        echo $(( $(date +%s) - begin )) > "build/logs/signoff-$name.wall"
        exit $status
    ) &
    configs+=("$config")
    pids+=($!)
done

# Wait for each, then print its report and its wall time
status=0
for index in "${!configs[@]}"; do
    wait "${pids[$index]}" || status=1
done
for config in "${configs[@]}"; do
    name=$(basename "$config" .toml)
    cat "build/logs/signoff-$name.log"
    echo "wall time of $config: $(cat "build/logs/signoff-$name.wall") s"
    python3 tools/bench_times.py "build/signoff/$name" || status=1
done
echo "wall time of all configurations: $(( $(date +%s) - started )) s"

echo "Open items (signoff/pending):"
cat signoff/pending
exit $status
