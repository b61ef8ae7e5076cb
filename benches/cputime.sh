#!/bin/sh
# call it as echo `sh "$ROOT/benches/cputime.sh"`, not through shell: where ngspice's output is
# fully buffered, as in the command benches, a line that a shell command writes can land inside
# one of its lines

# ngspice starts this script from a shell of its own
pid=$PPID
while [ "$pid" -gt 1 ]; do
    if ! read -r comm < "/proc/$pid/comm" || ! read -r stat < "/proc/$pid/stat"; then
        echo "cputime.sh: cannot read /proc/$pid" >&2
        exit 1
    fi
    # fields after the command name, which may hold spaces and parentheses
    set -- ${stat##*) }
    if [ "$comm" = ngspice ]; then
        shift 11
        ticks=$(getconf CLK_TCK) || exit 1
        awk -v ticks="$ticks" -v user="$1" -v kernel="$2" \
            'BEGIN { printf "ngspice cpu time %.2f s\n", (user + kernel) / ticks }'
        exit 0
    fi
    pid=$2
done
echo "cputime.sh: no ngspice above process $$" >&2
exit 1
