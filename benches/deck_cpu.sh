#!/bin/sh
# Print the CPU seconds of the ngspice process that runs this script
pid=$$
while [ "$pid" -gt 1 ]; do
  read -r stat < /proc/$pid/stat
  name=${stat#*(}; name=${name%%)*}
  fields=${stat##*) }
  if [ "$name" = ngspice ]; then
    set -- $fields
    ticks=$(getconf CLK_TCK)
    echo "$ticks" "${12}" "${13}" | awk '{printf "cpu_s = %.2f\n", ($2 + $3) / $1}'
    exit 0
  fi
  set -- $fields
  pid=$2
done
echo "deck_cpu: no ngspice process above this script" >&2
exit 1
