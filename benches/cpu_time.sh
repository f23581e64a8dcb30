#!/bin/sh
# ngspice's rusage gives wall-clock time only, which a busy machine stretches, so the
# decks call this through 'shell' and it reads the CPU time of the ngspice above it.
pid=$PPID
while [ "$pid" -gt 1 ]; do
    if [ "$(cat /proc/$pid/comm 2>/dev/null)" = ngspice ]; then
        awk -v tick="$(getconf CLK_TCK)" '{ sub(/^.*\) /, ""); printf "ngspice CPU time (seconds) = %.2f\n", ($12 + $13) / tick }' /proc/$pid/stat
        exit 0
    fi
    pid=$(awk '{ sub(/^.*\) /, ""); print $2 }' /proc/$pid/stat 2>/dev/null)
    [ -n "$pid" ] || break
done
echo "cpu_time.sh: no ngspice process above this shell, so no CPU time"
