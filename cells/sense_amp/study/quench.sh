#!/bin/bash
# The quench case of the amplifier's design review (doc/sense_amp_study.rst): DECK with the input current
# stopped at 5.0 ns and SAE still high, run to 7.5 ns with and without the two quenchers, at four points
# and two input currents. Prints the largest and least first-stage difference y - yb from 5 to 7 ns and the
# supply charge over the same 2 ns. Works in a scratch folder and keeps cores 0 and 1 free.
#
#   bash cells/sense_amp/study/quench.sh DECK "PARAMETERS"
set -e
here=$(cd "$(dirname "$0")" && pwd)
work=${STUDY_DIR:-$(mktemp -d /tmp/sense_amp_quench.XXXXXX)}
mkdir -p "$work"
cd "$work"
echo ".param $2" > fparams.sp
for i in 10u 100u; do for q in 1 0; do for p in tt:1.4:-40 tt:1.4:125 ff:1.95:-40 ss:1.4:125; do
    IFS=: read c v t <<<"$p"; f=q${q}_${i}_${c}_${v}_$t
    sed "s/TSAL/3.5n/g;s/TSAE/0.2n/g;s/CORNER/$c/;s/TEMP/$t/;s/VDD/$v/;s/isig=10u/isig=$i/;s/SA\*/1*/g;s/SB\*/0*/g;s#WAVE#/dev/null#;s/tran 2p 5.5n/tran 2p 7.5n/" "$here/$1" |
        sed 's/^meas tran itot avg i(vdd) from=2.5n to=2.98n/meas tran qsup integ i(vdd) from=5n to=7n\nlet vdyq = v(y) - v(yb)\nmeas tran ymax max vdyq from=5n to=7n\nmeas tran ymin min vdyq from=5n to=7n/' > $f.sp
    [ $q = 0 ] && sed -i 's/^xq[12] /*&/' $f.sp
    echo $f
done; done; done | xargs -P 6 -I{} sh -c 'taskset -c 2-7 ngspice -b {}.sp > {}.log 2>&1'
echo "input, point: y - yb largest and least (mV), supply charge with and without quenchers (pC), saving (%)"
for i in 10u 100u; do for p in tt:1.4:-40 tt:1.4:125 ff:1.95:-40 ss:1.4:125; do
    IFS=: read c v t <<<"$p"
    a=$(grep -E '^(ymax|ymin|qsup) ' q1_${i}_${c}_${v}_$t.log | awk '{printf "%s ", $3}')
    b=$(grep -E '^qsup ' q0_${i}_${c}_${v}_$t.log | awk '{print $3}')
    [ $(echo $a | wc -w) = 3 ] && [ -n "$b" ] || { echo "quench.sh: a measure is missing at $i $p" >&2; exit 1; }
    echo "$a $b" | awk -v l="$i $c $v $t" '{printf "%s: %.1f %.1f, %.4f %.4f, %.2f\n", l, $2*1000, $3*1000, -$1*1e12, -$4*1e12, 100*($4-$1)/$4}'
done; done
