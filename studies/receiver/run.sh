#!/usr/bin/env bash
# Receiver first-stage study
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=${1:-$root/build/studies/receiver}
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1

# Corners of the plan, each at -40 C and 125 C, and tt at 25 C
cases=("tt 1.20 25" "tt 1.20 -40" "tt 1.20 125" "ss 1.08 -40" "ss 1.08 125" "ff 1.32 -40" "ff 1.32 125")

# Start one single-threaded ngspice per case
pids=()
names=()
for case in "${cases[@]}"; do
    read -r process vdd temp <<<"$case"
    name="trigger_${process}_${temp/-/m}"
    folder="$out/$name"
    mkdir -p "$folder"
    cp "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$here/trigger.inc" "$here/trigger.cir" "$folder/"
    printf '.lib cornerMOSlv.lib mos_%s\n.param vdd=%s\n.temp %s\n' "$process" "$vdd" "$temp" > "$folder/corner.inc"
    echo "start $name"
    (cd "$folder" && ngspice -b trigger.cir > ngspice.out 2>&1) &
    pids+=($!)
    names+=("$name")
done

# Print thresholds in case order
status=0
for index in "${!names[@]}"; do
    name=${names[$index]}
    if wait "${pids[$index]}" && grep -q '^result' "$out/$name/ngspice.out"; then
        echo "== $name"
        grep '^result' "$out/$name/ngspice.out" | sed 's/^result /  /'
    else
        echo "failed $name, see $out/$name/ngspice.out"
        status=1
    fi
done
exit $status
