#!/bin/bash
# lyrun.sh TEMP N : the front end's offset at balance and its 10 uA signal over N samples of tt_mm at
# 1.4 V, by operating points of the deck named by OFFSET (seeds 1 to N set by .option seed)
t=${1:--40}; n=${2:-30}; OFFSET=${OFFSET:-fvf_latch_offset.sp}
rm -f ly_*.log
for s in $(seq 1 $n); do sed "s/CORNER/tt_mm/;s/TEMP/$t/g;s/VDD/1.4/;s/VHALF/0.7/;s/^\.temp \(.*\)/.temp \1\n.option seed=$s/" $OFFSET | grep -v "^dc temp" > ly_$s.sp; echo ly_$s; done | xargs -P 6 -I{} sh -c 'taskset -c 2-7 ngspice -b {}.sp > {}.log 2>&1'
for k in dy_mv dab_mv sy_mv sab_mv; do for s in $(seq 1 $n); do grep "^$k" ly_$s.log | awk '{print $3}'; done | awk -v k=$k 'NF {s+=$1; ss+=$1*$1; c++} END {if (c) {m=s/c; printf "%s n=%d mean=%.2f sd=%.2f\n", k, c, m, sqrt(ss/c-m*m)}}'; done
