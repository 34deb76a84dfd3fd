#!/bin/sh
set -e

review=$(cd "$(dirname "$0")" && pwd)
combined="$PDK_ROOT/sky130A/libs.tech/combined"
run=$(mktemp -d)

# the model library includes its parts by relative path, so its folders are linked beside it
ln -s "$combined/sky130.lib.spice" "$combined/continuous" "$combined/corners" "$combined/rescap" "$run"/
printf 'set ngbehavior=hsa\nset num_threads=1\n' > "$run/.spiceinit"
cp "$review"/*.sp "$run"/

cd "$run"
failed=""
for deck in *.sp; do
    log="${deck%.sp}.log"
    echo "== $deck"
    status=0
    SPICE_USERINIT_DIR="$run" OMP_NUM_THREADS=1 ngspice -b "$deck" -o "$log" > /dev/null 2>&1 || status=$?

    # ngspice can exit 0 after an error in a .control block, so the log is read as well
    if [ ! -s "$log" ]; then
        echo "$deck: ngspice wrote no log" >&2
        failed="$failed $deck"
        continue
    fi
    grep -Ei "error|warning|could not|unknown" "$log" || true
    if [ "$status" -ne 0 ]; then
        echo "$deck: ngspice exited with status $status" >&2
        failed="$failed $deck"
    elif grep -Eiq "error" "$log"; then
        echo "$deck: the log holds an error line" >&2
        failed="$failed $deck"
    fi
    sed -n '/^No. of Data Rows/,/^Total analysis time/{/^Total/!p;}' "$log"
done

echo "run folder $run"
if [ -n "$failed" ]; then
    echo "failed:$failed" >&2
    exit 1
fi
