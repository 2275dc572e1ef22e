#!/usr/bin/env bash
# stage.sh NAME COMMAND...: run one stage of `make test`, append its wall time to build/stage_times.txt,
# and pass its exit status on.
name=$1; shift
start=$(date +%s%N)
"$@"
rc=$?
ms=$(( ($(date +%s%N) - start) / 1000000 ))
mkdir -p build
printf '%-14s %6d.%01d s  %s\n' "$name" $((ms / 1000)) $(((ms % 1000) / 100)) "$([ $rc -eq 0 ] && echo ok || echo FAILED)" \
    >> build/stage_times.txt
exit $rc
