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
for deck in *.sp; do
    log="${deck%.sp}.log"
    SPICE_USERINIT_DIR="$run" OMP_NUM_THREADS=1 ngspice -b "$deck" -o "$log" > /dev/null 2>&1 || true
    echo "== $deck"
    if grep -Eiq "error|warning|could not|unknown" "$log"; then
        grep -Ei "error|warning|could not|unknown" "$log"
    fi
    sed -n '/^No. of Data Rows/,/^Total analysis time/p' "$log" | grep -v "^Total"
done

echo "run folder $run"
