#!/bin/sh
# Peak resident memory of the ngspice run that calls this through `shell`.
# ngspice expands $NAME itself, so the deck cannot name its own process id:
# walk up from this shell to the nearest ngspice process.
pid=$PPID
while [ -r "/proc/$pid/comm" ] && [ "$(cat /proc/$pid/comm)" != ngspice ]; do
    pid=$(awk '{print $4}' "/proc/$pid/stat")
    [ "$pid" -gt 1 ] || { echo "peak_memory: no ngspice process above this shell" >&2; exit 1; }
done
kb=$(awk '/^VmHWM:/ {print $2}' "/proc/$pid/status")
[ -n "$kb" ] || { echo "peak_memory: no VmHWM for process $pid" >&2; exit 1; }
echo "peak_memory_mb = $((kb / 1024))"
