#!/usr/bin/env bash
# run_tests: project tests side by side
set -u
jobs=${1:?jobs}; logs=${2:?log folder}; shift 2
mkdir -p "$logs"
rm -f "$logs"/*.log "$logs"/*.time "$logs"/*.rc

# run one test into its log, with its times and exit code beside it
one() {
  local t=$1
  TIMEFORMAT='%R %U %S'
  { time make --no-print-directory "$t" > "$logs/$t.log" 2>&1; echo $? > "$logs/$t.rc"; } 2> "$logs/$t.time"
}

# print one test's log and times
report() {
  local t=$1 rc wall user sys
  rc=$(cat "$logs/$t.rc" 2>/dev/null || echo 1)
  read -r wall user sys < "$logs/$t.time" || { wall=0; user=0; sys=0; }
  echo "==== $t"
  cat "$logs/$t.log"
  if [ "$rc" = 0 ]; then r=passed; else r=FAILED; failed="$failed $t"; fi
  awk -v t="$t" -v w="$wall" -v u="$user" -v s="$sys" -v r="$r" \
    'BEGIN { printf "time: %s %.0f s wall, %.0f s CPU (%s)\n", t, w, u + s, r }'
}

# start the tests, at most JOBS at once, every one even after a failure
failed=""
declare -A pid_of
for t in "$@"; do
  while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do wait -n; done
  echo "test: $t started"
  one "$t" &
  pid_of[$t]=$!
done

# report them in order
for t in "$@"; do
  wait "${pid_of[$t]}"
  report "$t"
done

n=$#; f=$(echo $failed | wc -w)
echo "tests: $(( n - f )) passed, $f failed${failed:+ (}${failed# }${failed:+)}"
[ -z "$failed" ]
