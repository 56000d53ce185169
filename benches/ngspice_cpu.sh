#!/bin/sh
# Prints the CPU seconds of the ngspice run that calls it through `shell`, found as the
# nearest ancestor process named ngspice, because ngspice's own rusage reports wall time.
pid=$PPID
while [ "$pid" -gt 1 ]; do
    if [ "$(cat /proc/$pid/comm)" = "ngspice" ]; then
        awk -v hz="$(getconf CLK_TCK)" '{ printf "dco_cpu_s %.1f\n", ($14 + $15) / hz }' /proc/$pid/stat
        exit 0
    fi
    pid=$(awk '{ print $4 }' /proc/$pid/stat)
done
echo "dco_cpu_s none"
exit 1
