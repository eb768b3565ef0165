# CPU seconds of the CI's steps, for sourcing by a bash script; $1 is the folder for its records.
# times is a builtin that reads the record of the shell it runs in, so it must run in the sourcing
# shell and never inside a command substitution, whose subshell starts with a record of its own.
cpu_folder=$1

# Seconds of user and system time of the children on the second line of a times record
cpu_of() {
  sed -n 2p "$1" | awk '{ n = 0; for (i = 1; i <= 2; i++) { if ($i !~ /^[0-9]+m[0-9.]+s$/) exit 1; split($i, part, /[ms]/); n += part[1] * 60 + part[2] } printf "%.2f\n", n }'
}

children_cpu=0
read_children_cpu() {
  times >"$cpu_folder/shell.times"
  children_cpu=$(cpu_of "$cpu_folder/shell.times")
}

# Record the CPU since the last step under a name
step() {
  read_children_cpu
  printf '%s\t%.2f\n' "$1" "$(awk -v a="$children_cpu" -v b="$step_started" 'BEGIN { print a - b }')" >>"$cpu_folder/cpu.tsv"
  step_started=$children_cpu
}

read_children_cpu
step_started=$children_cpu
