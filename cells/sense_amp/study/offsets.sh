#!/bin/bash
# Output offsets of a preamplifier deck at balance (no input current): y - yb and z - zb at 2.98 ns over
# seeds 1 to N of tt_mm at 1.4 V, and their root mean square (doc/sense_amp_study.rst). Works in a
# scratch folder and keeps cores 0 and 1 free.
#
#   bash cells/sense_amp/study/offsets.sh DECK "PARAMETERS" TEMP [N]
set -e
here=$(cd "$(dirname "$0")" && pwd)
work=${STUDY_DIR:-$(mktemp -d /tmp/sense_amp_offsets.XXXXXX)}
mkdir -p "$work"
cd "$work"
echo ".param $2" > fparams.sp
t=$3; n=${4:-20}
for s in $(seq 1 $n); do
    f=o_${t}_$s
    sed "s/TSAL/2.98n/g;s/TSAE/0.2n/g;s/CORNER/tt_mm/;s/TEMP/$t/;s/VDD/1.4/;s/SA\*/0*/g;s/SB\*/0*/g;s#WAVE#/dev/null#;s/^\.temp \(.*\)/.temp \1\n.option seed=$s/" "$here/$1" > $f.sp
    echo $f
done | xargs -P 6 -I{} sh -c 'taskset -c 2-7 ngspice -b {}.sp > {}.log 2>&1'
for s in $(seq 1 $n); do
    v=$(grep -E '^(ddlb|oob) ' o_${t}_$s.log | awk '{printf "%.2f ", $3*1000}')
    [ $(echo $v | wc -w) = 2 ] || { echo "offsets.sh: no offset in seed $s" >&2; exit 1; }
    echo "$s $v"
done | awk '{print; sy+=$2*$2; sz+=$3*$3; n++} END {printf "rms y - yb %.2f mV, second output %.2f mV\n", sqrt(sy/n), sqrt(sz/n)}'
