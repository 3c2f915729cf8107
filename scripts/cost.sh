#!/bin/bash
# CPU of ngspice alone on the tt decks that make compare leaves in build/compare/cost, Magic's and the
# merged netlist side by side, three rounds; prints "round bench netlist user system" per run
set -e
cd build/compare/cost
for round in 1 2 3; do
  for bench in ota1_step ota1_cmfb ota1_ac ota1_swing; do
    for kind in magic merged; do
      test -f $kind/$bench/run.sp || { echo "cost.sh: no $kind/$bench/run.sp, run make compare first" >&2; exit 1; }
      ( cd $kind/$bench && HOME=$PWD /usr/bin/time -f "$round $bench $kind %U %S" -o time.txt ngspice -b run.sp > cost_$round.log 2>&1 )
      cat $kind/$bench/time.txt
    done
  done
done
