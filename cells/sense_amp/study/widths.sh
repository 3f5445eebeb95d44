#!/bin/bash
# Bitline droop (mV) against the mux's read width and the data line's drop below VDD, at sf, 1.4 V,
# -40 C and ff, 1.95 V, -40 C (doc/sense_amp_study.rst). Works in a scratch folder.
set -e
here=$(cd "$(dirname "$0")" && pwd)
work=${STUDY_DIR:-$(mktemp -d /tmp/sense_amp_widths.XXXXXX)}
cd "$work"
for w in 10.3 15 20 25 30; do for x in 0 0.05 0.1 0.15; do for p in sf:1.4:-40 ff:1.95:-40; do
    IFS=: read c v t <<<"$p"
    f=mw_${c}_${t}_${w}_$x
    sed "s/CORNER/$c/;s/TEMP/$t/;s/VDD/$v/g;s/XX/$x/;s/WW/$w/" "$here/mux_width.sp" > $f.sp
    echo $f
done; done; done | xargs -P 6 -I{} sh -c 'taskset -c 2-7 ngspice -b {}.sp > {}.log 2>&1'
echo "point W: droop at a data line 0, 50, 100, 150 mV below VDD"
for w in 10.3 15 20 25 30; do for p in sf_-40 ff_-40; do
    echo -n "$p W=$w:"
    for x in 0 0.05 0.1 0.15; do grep "^droop " mw_${p}_${w}_$x.log | awk '{printf " %6.1f", $2}'; done
    echo
done; done
