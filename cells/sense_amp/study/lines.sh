#!/bin/bash
# Bitline droop (mV) through the schematic column_mux against the data line's drop below VDD
# (line_droop.sp; doc/sense_amp_study.rst). Needs build/schematic/column_mux.spice. Works in a scratch folder.
set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)
work=${STUDY_DIR:-$(mktemp -d /tmp/sense_amp_lines.XXXXXX)}
cd "$work"
for p in sf:1.4:-40 ss:1.4:-40 tt:1.4:-40 ff:1.95:-40; do for x in 0 0.025 0.05 0.075 0.1 0.15; do
    IFS=: read c v t <<<"$p"
    f=ld_${c}_${t}_$x
    sed "s#@MODELS@#${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice#;s/@CORNER@/$c/;s#@MUX@#$root/build/schematic/column_mux.spice#;s/@TEMP@/$t/;s/@VDD@/$v/g;s/@DROP@/$x/g;s/@AX_W@/0.42/;s/@PD_W@/0.65/" "$here/line_droop.sp" > $f.sp
    echo $f
done; done | xargs -P 6 -I{} sh -c 'taskset -c 2-7 ngspice -b {}.sp > {}.log 2>&1'
echo "point: droop at a data line 0, 25, 50, 75, 100, 150 mV below VDD"
for p in sf_-40 ss_-40 tt_-40 ff_-40; do
    echo -n "$p:"
    for x in 0 0.025 0.05 0.075 0.1 0.15; do grep "^droop_mv" ld_${p}_$x.log | awk '{printf " %6.1f", $3}'; done
    echo
done
