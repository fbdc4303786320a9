#!/bin/sh
# ---------------------------------------------------------------------------
# cputime.sh   CPU time of the ngspice run that calls it
# ---------------------------------------------------------------------------
pid=$$
while [ "$pid" -gt 1 ]; do
    [ "$(ps -o comm= -p "$pid")" = ngspice ] && break
    pid=$(ps -o ppid= -p "$pid" | tr -d ' ')
done
if [ "$pid" -le 1 ]; then
    echo "CPU time of this ngspice run: not found" >&2
    exit 1
fi
echo "CPU time of this ngspice run (s): $(ps -o times= -p "$pid" | tr -d ' ')"
