#!/bin/bash
DECK=${DECK:-fvf.sp}; TSAL=${TSAL:-3.6n}
rm -f f_*.txt f_*.log
pts=${PTS:-"ss:1.4:-40 ss:1.4:125 sf:1.4:-40 fs:1.4:-40 fs:1.4:125 tt:1.4:-40 tt:1.4:125 ff:1.95:-40 ff:1.95:125 sf:1.95:125"}
for p in $pts; do IFS=: read c v t <<<"$p"; for s in a b; do
 if [ $s = a ]; then sa=1; sb=0; else sa=0; sb=1; fi
 f=f_${c}_${v}_${t}_$s
 sed "s/TSAL/$TSAL/g;s/TSAE/${TSAE:-0.2n}/g;s/CORNER/$c/;s/TEMP/$t/;s/VDD/$v/;s/SA\*/$sa*/g;s/SB\*/$sb*/g;s#WAVE#$PWD/$f.txt#" $DECK > $f.sp
 (taskset -c 2-7 ngspice -b $f.sp > $f.log 2>&1) &
done; done; wait
for p in $pts; do IFS=: read c v t <<<"$p"; for s in a b; do
 echo -n "$c $v $t $s: "; grep -E "^(dl0|o0|s0|ddl|ddlb|oo|oob|d1|itot) " f_${c}_${v}_${t}_$s.log | awk '{printf "%s=%.4g ", $1, $3}'; echo
done; done
