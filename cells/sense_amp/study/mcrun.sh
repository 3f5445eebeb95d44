#!/bin/bash
# mcrun.sh temp nseeds : tt_mm, both senses, dout 1.02 ns after the step; seeds FIRST (1 unless set) on;
# a seed whose runs give no DOUT counts as two wrong reads
t=$1; n=${2:-40}; DECK=${DECK:-fvf.sp}; TSAL=${TSAL:-3.6n}
first=${FIRST:-1}
for s in $(seq $first $((first + n - 1))); do for sense in a b; do
 if [ $sense = a ]; then sa=1; sb=0; else sa=0; sb=1; fi
 f=mc_${t}_${s}_$sense
rm -f $f.log; sed "s/TSAL/$TSAL/g;s/TSAE/${TSAE:-0.2n}/g;s/CORNER/tt_mm/;s/TEMP/$t/;s/VDD/1.4/;s/SA\*/$sa*/g;s/SB\*/$sb*/g;s#WAVE#/dev/null#;s/^\.temp \(.*\)/.temp \1\n.option seed=$s/" $DECK | sed 's/^meas tran d1 find v(dout) at=4.9n/meas tran d1 find v(dout) at=4.02n/' > $f.sp
 echo $f
done; done | xargs -P 6 -I{} sh -c 'taskset -c 2-7 ngspice -b {}.sp > {}.log 2>&1'
for s in $(seq $first $((first + n - 1))); do
 da=$(grep "^d1 " mc_${t}_${s}_a.log | awk '{print $3}'); db=$(grep "^d1 " mc_${t}_${s}_b.log | awk '{print $3}')
 echo "$s $da $db"
done | awk '{e=0; if (NF != 3) {e=2; miss++} else {if ($2>0.7) e++; if ($3<0.7) e++}; err+=e; print} END {if (miss) print "errors", err, "(" miss " seeds gave no DOUT, counted wrong)"; else print "errors", err}'
