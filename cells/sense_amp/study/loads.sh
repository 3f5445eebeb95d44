#!/bin/bash
# Bitline droop (mV) against the mux's read width and the width of a pfet_01v8 data-line load at eight
# points (load_droop.sp), and the load's resistance at 10 uA (load_r.sp) (doc/sense_amp_study.rst).
# Works in a scratch folder and keeps cores 0 and 1 free.
set -e
here=$(cd "$(dirname "$0")" && pwd)
work=${STUDY_DIR:-$(mktemp -d /tmp/sense_amp_loads.XXXXXX)}
mkdir -p "$work"
cd "$work"
points="sf:1.4:-40 ss:1.4:-40 tt:1.4:-40 ff:1.95:-40 sf:1.95:-40 ff:1.4:-40 tt:1.95:-40 sf:1.4:125"
pairs="10.3:12 10.3:10 10.3:8 10.3:6 10.3:4 20:8 20:6 25:8 25:6 25:5.5 25:5 25:4 30:6 30:5.5 30:5 30:4"
for pair in $pairs; do for p in $points; do
    IFS=: read w lw <<<"$pair"; IFS=: read c v t <<<"$p"
    f=ld_${c}_${v}_${t}_${w}_$lw
    sed "s/CORNER/$c/;s/TEMP/$t/;s/VDD/$v/g;s/LW/$lw/;s/WW/$w/" "$here/load_droop.sp" > $f.sp
    echo $f
done; done | xargs -P 6 -I{} sh -c 'taskset -c 2-7 ngspice -b {}.sp > {}.log 2>&1'
echo "read W, load W: droop at $points"
for pair in $pairs; do
    IFS=: read w lw <<<"$pair"
    echo -n "$w $lw:"
    for p in $points; do
        IFS=: read c v t <<<"$p"
        d=$(grep "^droop " ld_${c}_${v}_${t}_${w}_$lw.log | awk '{printf "%.1f", $2}')
        [ -n "$d" ] || { echo; echo "loads.sh: no droop at $p, $w, $lw" >&2; exit 1; }
        echo -n " $d"
    done
    echo
done
echo "load W: ohm at tt 1.4 -40, tt 1.4 125, sf 1.4 -40, ff 1.95 -40"
for lw in 12 10 8 6 5.5 5 4; do
    echo -n "$lw:"
    for p in tt:1.4:-40 tt:1.4:125 sf:1.4:-40 ff:1.95:-40; do
        IFS=: read c v t <<<"$p"
        sed "s/CORNER/$c/;s/TEMP/$t/;s/VDD/$v/g;s/LW/$lw/" "$here/load_r.sp" > r.sp
        r=$(taskset -c 2-7 ngspice -b r.sp 2>&1 | grep "^ohm " | awk '{printf "%.0f", $2}')
        [ -n "$r" ] || { echo; echo "loads.sh: no resistance at $p, $lw" >&2; exit 1; }
        echo -n " $r"
    done
    echo
done
