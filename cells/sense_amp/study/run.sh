#!/bin/bash
# Prototype study of the sense amplifier (doc/sense_amp_study.rst). Not product code: these decks were
# written while choosing the topology and are kept so that the study's figures can be made again.
#
#   bash cells/sense_amp/study/run.sh DECK "PARAMETERS" [STROBE] [mc|droop]
#
# DECK is fvf.sp, fvf_latch.sp, passive_latch.sp, line_latch.sp, chain.sp, chain2.sp, chain_latch.sp,
# chain_latch3.sp, chain_latch4.sp, chain_oos.sp, chain_oos2.sp, chain_oos2b.sp, chain_oos2c.sp,
# chain_oos2d.sp or chain_oos2e.sp;
# PARAMETERS is the .param line of its device sizes; STROBE is the time of the latch strobe sal. The
# 10 uA step is applied at 3.0 ns. SAE rises at 0.2 ns, except in the chain_oos decks, which set PREB
# and SAE themselves (their first lines say when).
# It prints, at ten corners and supplies (PTS, a list of corner:vdd:temp, chooses others), the delay of
# each sense: ns from the step until DOUT is last on the wrong side of half VDD, 2.0 meaning never within
# 2 ns. With "mc" it adds the front end's offset at balance and its 10 uA signal over 20 samples
# (fvf.sp and fvf_latch.sp only) and the wrong reads over seeds 1 to 40 (FIRST to FIRST + 39 when
# FIRST is set) of tt_mm at 1.4 V, -40 and 125 C,
# DOUT sampled 1.02 ns after the step, with the difference at the latch's inputs at the strobe. With
# "droop" it runs fvf_droop.sp, or the deck DROOP names (oos_droop.sp, oos_wlow.sp), with the read
# stack pulling a 25 fF bitline (CELLSIDE, bl0 unless set) through the schematic column_mux at eight
# points, and prints the falls below VDD and DOUT at 4.9 ns (d1)
# instead. It works in a scratch folder and keeps cores 0 and 1 free (taskset -c 2-7).
set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)
work=${STUDY_DIR:-$(mktemp -d /tmp/sense_amp_study.XXXXXX)}
mkdir -p "$work"
cp "$here"/*.sp "$here"/*.sh "$here"/delay.py "$work"/
cd "$work"
echo ".param $2" > fparams.sp
export DECK=$1 TSAL=${3:-3.5n} TSAE=0.2n
if [ "$4" = droop ]; then
    for p in ss:1.4:-40 sf:1.4:-40 tt:1.4:-40 ff:1.95:-40 ff:1.95:125 fs:1.4:125 ss:1.4:125 sf:1.95:-40; do
        IFS=: read c v t <<<"$p"; f=droop_${c}_${v}_$t
        sed "s/TSAL/$TSAL/g;s/TSAE/$TSAE/g;s/CORNER/$c/;s/TEMP/$t/;s/VDD/$v/;s#MUXNETLIST#$root/build/schematic/column_mux.spice#;s/CELLSIDE/${CELLSIDE:-bl0}/" ${DROOP:-fvf_droop.sp} > $f.sp
        echo $f
    done | xargs -P 6 -I{} sh -c 'taskset -c 2-7 ngspice -b {}.sp > {}.log 2>&1'
    for f in droop_*.log; do echo "${f%.log}: $(grep -E '^(open_mv|droop_mv|dl_mv|d1) ' $f | awk '{printf "%s %s  ", $1, $3}')"; done
    echo "folder: $work"
    exit 0
fi
./frun.sh > /dev/null
python3 delay.py | paste - - | awk '{printf "%s a %s b %s\n", substr($1,3,length($1)-8), $2, $4}'
if [ "$4" = mc ]; then
    case $DECK in
        fvf.sp) OFFSET=yoff.sp ./lyrun.sh -40 20 ;;
        fvf_latch.sp) OFFSET=fvf_latch_offset.sp ./lyrun.sh -40 20 ;;
    esac
    echo "wrong reads at -40 C: $(./mcrun.sh -40 40 | tail -1)"
    echo "wrong reads at 125 C: $(./mcrun.sh 125 40 | tail -1)"
    # the difference at the latch's inputs at the strobe (the decks' oob measure): the least half of the
    # two senses' difference, and the root mean square of their mean, the offset left at the strobe
    for t in -40 125; do
        for s in $(seq ${FIRST:-1} $((${FIRST:-1} + 39))); do
            echo "$(grep '^oob ' mc_${t}_${s}_a.log | awk '{print $3*1000}') $(grep '^oob ' mc_${t}_${s}_b.log | awk '{print $3*1000}')"
        done | awk -v t=$t 'NF != 2 {bad = 1} NF == 2 {o = ($1 + $2) / 2; g = ($1 - $2) / 2; if (n == 0 || g < mg) mg = g; so += o * o; n++}
            END {if (bad || n == 0) print "no oob measure at " t " C"; else printf "at %s C the least half-difference at the strobe is %.1f mV and the offset left %.1f mV rms\n", t, mg, sqrt(so / n)}'
    done
fi
echo "folder: $work"
