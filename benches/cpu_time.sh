#!/bin/sh
# called by a deck's "shell" line, so the ngspice run is an ancestor of this shell
# this ngspice reports only elapsed time, so the cpu time is read from /proc

pid=$PPID
steps=0
while [ "$pid" -gt 1 ] && [ "$steps" -lt 8 ]; do
  if [ "$(cat /proc/"$pid"/comm 2>/dev/null)" = ngspice ]; then
    awk -v ticks="$(getconf CLK_TCK)" '{ printf "ngspice cpu time: %.2f s\n", ($14 + $15) / ticks }' /proc/"$pid"/stat
    exit 0
  fi
  pid=$(awk '{ print $4 }' /proc/"$pid"/stat 2>/dev/null || echo 1)
  steps=$((steps + 1))
done
echo "cpu_time: no ngspice process above this shell" >&2
exit 1
