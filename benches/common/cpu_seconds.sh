#!/bin/sh
# ==============================================================================
# cpu_seconds.sh: CPU seconds of the ngspice that runs it
# ==============================================================================
# ngspice's rusage prints wall time only, so a deck ends with
#   shell sh $ROOT/benches/common/cpu_seconds.sh
# and this walks up from its shell to the ngspice process.

pid=$PPID
while [ "$pid" -gt 1 ]; do
  if [ "$(cat /proc/"$pid"/comm)" = ngspice ]; then
    awk -v tick="$(getconf CLK_TCK)" \
      '{ printf "\nngspice_cpu_seconds = %.2f\n", ($14 + $15) / tick }' /proc/"$pid"/stat
    exit 0
  fi
  pid=$(awk '{ print $4 }' /proc/"$pid"/stat)
done
echo "cpu_seconds.sh: no ngspice above process $PPID" >&2
exit 1
