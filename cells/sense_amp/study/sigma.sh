#!/bin/bash
# Standard deviation of the gate-voltage difference of three device pairs over 20 seeds of tt_mm
# (pair_sigma.sp; doc/sense_amp_study.rst). Works in a scratch folder and keeps cores 0 and 1 free.
set -e
here=$(cd "$(dirname "$0")" && pwd)
work=${STUDY_DIR:-$(mktemp -d /tmp/sense_amp_sigma.XXXXXX)}
cd "$work"
for s in $(seq 1 20); do sed "s/SEED/$s/" "$here/pair_sigma.sp" > s$s.sp; echo s$s; done |
    xargs -P 6 -I{} sh -c 'taskset -c 2-7 ngspice -b {}.sp > {}.log 2>&1'
for s in $(seq 1 20); do
    n=$(grep -cE "^v\(" s$s.log || true)
    [ "$n" = 3 ] || { echo "sigma.sh: seed $s printed $n of 3 differences" >&2; exit 1; }
    grep -E "^v\(" s$s.log | awk '{printf "%s ", $3}'; echo
done | awk '{for (i = 1; i <= 3; i++) s[i] += $i * $i; n++}
    END {split("nfet_01v8 8/1,nfet_01v8_lvt 2/0.15,pfet_01v8_lvt 1/0.35", name, ",")
         for (i = 1; i <= 3; i++) printf "%s: %.2f mV\n", name[i], 1000 * sqrt(s[i] / n)}'
