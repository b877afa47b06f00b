#!/usr/bin/env bash
# Logic tests: data path, lint and synthesis
set -u
LIO=${1:?usage: test_logic.sh LANE_IO}
ROOT=$(cd "$(dirname "$0")/.." && pwd)
W=$(mktemp -d)
trap 'rm -rf "$W"' EXIT
pass=0; fail=0
ok()  { pass=$((pass + 1)); echo "PASS $*"; }
bad() { fail=$((fail + 1)); echo "FAIL $*"; }
field() { sed -n "s/^$1 = //p" "$2"; }   # field NAME FILE

# Prepend K junk levels (a fixed pseudo-random sequence) to levels file $2 -> $3.
shift_levels() {
  awk -v k="$1" 'BEGIN { x = 12345; for (i = 0; i < k; i++) { x = (x * 1103515245 + 12345) % 2147483648; print int(x / 65536) % 4 } } { print }' "$2" > "$3"
}

# Round trip of one binary at latencies 0..15; prints one line a case; returns the failures.
roundtrip() {
  local bin=$1 tag=$2 nf=0
  for p in 7 31; do for g in 1 0; do
    local base="$W/$tag.p$p.g$g"
    if ! "$bin" gen --cycles 64 --prbs $p --gray $g --stim "$base.stim" --levels "$base.lv" > /dev/null; then
      echo "FAIL $tag gen PRBS$p Gray $g did not run"; nf=$((nf + 17)); continue
    fi
    for k in $(seq 0 15); do
      shift_levels $k "$base.lv" "$base.k$k.lv"
      local bits=$(( 2 * (512 + k) / 32 * 32 ))
      if "$bin" check --levels "$base.k$k.lv" --prbs $p --gray $g > "$base.k$k.out" 2> "$base.k$k.err"; then
        local e c l; e=$(field bit_errors "$base.k$k.out"); c=$(field bits_compared "$base.k$k.out")
        l=$(field lock_bit "$base.k$k.out")
        # Lock on the first word whose a = 7 or 31 preceding bits are data: lock_bit at most
        # 32 * (ceil((2k + a) / 32) + 1); junk may happen to agree with the data, so it may come earlier.
        # At latency 0, PRBS7 locks on the first word (its bits 7..31 tested alone): lock_bit 32.
        local a=$(( p == 7 ? 7 : 31 )) lmax
        lmax=$(( 32 * ((2 * k + a + 31) / 32 + 1) )); [[ $p == 7 && $k == 0 ]] && lmax=32
        if [[ "$e" == 0 && -n "$c" && -n "$l" && "$l" -le $lmax && "$l" -gt 0 && "$c" -eq $((bits - l)) ]]; then
          echo "PASS $tag round trip PRBS$p Gray $g latency $k symbols: 0 errors in $c bits, lock at bit $l"
        else
          echo "FAIL $tag round trip PRBS$p Gray $g latency $k symbols: errors '$e', compared '$c' of $bits, lock '$l' (at most $lmax)"
          nf=$((nf + 1))
        fi
      else
        echo "FAIL $tag round trip PRBS$p Gray $g latency $k: check exited non-zero: $(head -1 "$base.k$k.err")"
        nf=$((nf + 1))
      fi
    done
  done; done
  return $nf
}

# ---- (s) known answers ----
if "$LIO" selftest > "$W/selftest.out" 2>&1; then ok "selftest: $(tail -1 "$W/selftest.out")"
else cat "$W/selftest.out"; bad "selftest"; fi

# ---- (a) round trip ----
roundtrip "$LIO" main > "$W/roundtrip.out"; nf=$?
grep '^FAIL' "$W/roundtrip.out" || true
np=$(grep -c '^PASS' "$W/roundtrip.out")
pass=$((pass + np)); fail=$((fail + nf))
echo "round trip: $np passed, $nf failed (64 cases)"
[[ $np -eq 64 ]] || { [[ $nf -gt 0 ]] || bad "round trip: $np of 64 cases ran"; }

# ---- (b) planted errors ----
# With Gray on, bits (msb, lsb) per level are 0:00 1:01 2:11 3:10, so L^1 and L^3 cost one bit, L^2 two.
# With Gray off, L^1 and L^2 cost one bit, L^3 two.
# flip IN OUT SYM:XOR ...: XOR the level of data symbol SYM (0-based, comment lines not counted).
flip() {
  local in=$1 out=$2; shift 2
  awk -v spec="$*" 'function xor2(a, b) { return (a % 2 != b % 2) + 2 * (int(a / 2) != int(b / 2)) }
    BEGIN { n = split(spec, a, " "); for (i = 1; i <= n; i++) { split(a[i], b, ":"); f[b[1]] = b[2] } }
    /^#/ { print; next } { k = s + 0; if (k in f) print xor2($1, f[k]); else print; s++ }' "$in" > "$out"
}
planted() {  # planted NAME PRBS GRAY "SYM:XOR ..." EXPECTED_ERRORS [BITS_COMPARED_LESS_THAN_CLEAN]
  local name=$1 p=$2 g=$3 spec=$4 want=$5 less=${6:-0} base="$W/planted"
  "$LIO" gen --cycles 128 --prbs $p --gray $g --stim "$base.stim" --levels "$base.lv" > /dev/null
  "$LIO" check --levels "$base.lv" --prbs $p --gray $g > "$base.ref.out" 2>&1
  flip "$base.lv" "$base.$name.lv" $spec
  "$LIO" check --levels "$base.$name.lv" --prbs $p --gray $g > "$base.$name.out" 2> "$base.$name.err"
  local e c c0; e=$(field bit_errors "$base.$name.out"); c=$(field bits_compared "$base.$name.out")
  c0=$(field bits_compared "$base.ref.out")
  if [[ "$e" == "$want" && -n "$c0" && "$c" == $((c0 - less)) && "$c" -gt 0 ]]; then
    ok "planted $name: $e bit errors, as expected, in $c bits"
  else bad "planted $name: $e bit errors (expected $want), $c bits compared (expected $c0 - $less)"; fi
}
# Symbols 300, 520, 777 lie well after lock (lock is at bit 32 here, symbol 16).
planted gray_x2      7 1 "300:2 520:2 777:2" 6
planted gray_x1      7 1 "300:1 520:1 777:1" 3
planted gray_mixed   7 1 "300:1 520:2 777:3" 4
planted plain_mixed  7 0 "300:1 520:2 777:3" 4
planted plain_x3     7 0 "300:3 520:3 777:3" 6
planted prbs31_x2   31 1 "300:2 520:2 777:2" 6
planted adjacent     7 1 "300:2 301:2 302:2" 6
# Symbol 3 lies in the first word: that word fails the hunt, the next locks, 32 bits fewer are compared.
planted before_lock  7 1 "3:2" 0 32

# No lock: the wrong sequence, and a dead line (all level 0), report every bit received as an error.
nolock() {  # nolock NAME LEVELS_FILE PRBS BITS
  local out="$W/nolock.$1.out"
  if "$LIO" check --levels "$2" --prbs $3 > "$out" 2> "$out.err"; then
    local e c; e=$(field bit_errors "$out"); c=$(field bits_compared "$out")
    if [[ "$e" == "$4" && "$c" == 0 ]] && grep -q 'never locked' "$out.err"; then ok "no lock, $1: bit_errors $e, bits_compared 0, said on stderr"
    else bad "no lock, $1: bit_errors '$e' (expected $4), bits_compared '$c'"; fi
  else bad "no lock, $1: exited non-zero"; fi
}
"$LIO" gen --cycles 64 --prbs 31 --stim "$W/p31.stim" --levels "$W/p31.lv" > /dev/null
nolock prbs31_as_prbs7 "$W/p31.lv" 7 1024
yes 0 | head -1000 > "$W/dead.lv"
nolock dead_line "$W/dead.lv" 7 2000
awk 'BEGIN { x = 7; for (i = 0; i < 999; i++) { x = (x * 1103515245 + 12345) % 2147483648; print int(x / 65536) % 4 } }' > "$W/junk.lv"
nolock junk "$W/junk.lv" 31 1998
# stdout carries only the three figures (signoff reads every 'name = number' line).
if [[ $(grep -c '=' "$W/planted.gray_x2.out") -eq 3 && $(wc -l < "$W/planted.gray_x2.out") -eq 3 ]]; then
  ok "check prints exactly three lines on stdout"; else bad "check stdout: $(cat "$W/planted.gray_x2.out")"; fi
if "$LIO" gen --cycles 4 --stim "$W/g.stim" --levels "$W/g.lv" | grep -q '='; then bad "gen prints '=' on stdout"
else ok "gen prints no '=' on stdout"; fi

# ---- (d) garbled and missing input ----
garbled() {  # garbled NAME CONTENT LINE_NO_EXPECTED
  local f="$W/garbled.$1.lv"
  printf "%b" "$2" > "$f"
  if "$LIO" check --levels "$f" > "$f.out" 2> "$f.err"; then bad "garbled $1: exit 0"
  elif grep -q "$f${3:+:$3}" "$f.err"; then ok "garbled $1: fails, naming ${f##*/}${3:+ line $3}"
  else bad "garbled $1: message does not name the file${3:+ and line $3}: $(cat "$f.err")"; fi
  if grep -q '=' "$f.out"; then bad "garbled $1: printed figures on stdout"; fi
}
garbled level4   "# c\n0\n1\n2\n4\n3\n" 5
garbled letter   "0\n1\nx\n" 3
garbled decimal  "0\n1.5\n" 2
garbled negative "0\n-1\n" 2
garbled two      "0\n1 2\n" 2
garbled blank    "0\n\n1\n" 2
garbled empty    "" ""
garbled comments "# only a comment\n" ""
if "$LIO" check --levels "$W/no_such_file.lv" > /dev/null 2> "$W/missing.err"; then bad "missing file: exit 0"
elif grep -q no_such_file.lv "$W/missing.err"; then ok "missing file: fails, naming it"
else bad "missing file: message does not name it"; fi
for args in "gen --cycles 4 --prbs 5 --stim $W/x --levels $W/y" "gen --cycles 0 --stim $W/x --levels $W/y" \
            "gen --cycles 4 --stim $W/x" "check --levels $W/dead.lv --gray 2" "check --levels $W/dead.lv --cycles 3" "check" "frob"; do
  if "$LIO" $args > /dev/null 2>&1; then bad "bad options '$args': exit 0"; else ok "bad options '$args': fail"; fi
done

# ---- (l) the sources in the three tools, and the Icarus benches ----
SV="$ROOT/rtl/prbs_pkg.sv $ROOT/rtl/prbs.sv $ROOT/rtl/gray.sv $ROOT/rtl/ser32.sv $ROOT/rtl/chk.sv $ROOT/rtl/lane_path.sv"
TOP="$ROOT/rtl/prbs_pkg.sv $ROOT/rtl/prbs.sv $ROOT/rtl/gray.sv $ROOT/rtl/ser32.sv $ROOT/rtl/chk.sv $ROOT/rtl/regs.sv"
TOP="$TOP $ROOT/rtl/seq.sv $ROOT/rtl/ztrim.sv $ROOT/rtl/ltrim.sv $ROOT/rtl/brafi_logic.sv"
for top in lane_path brafi_logic; do
  files=$SV; [[ $top == brafi_logic ]] && files=$TOP
  echo "lint and synthesis: $top"
  if verilator --lint-only -Wall --top-module $top $files > "$W/lint.$top.log" 2>&1; then ok "$top: verilator -Wall lint clean"
  else bad "$top: verilator -Wall lint: $(grep -m3 '%' "$W/lint.$top.log")"; fi
  if yosys -p "read_slang $files --top $top; synth -top $top; check -assert; select -assert-none t:\$dlatch t:\$_DLATCH*" \
       > "$W/yosys.$top.log" 2>&1
  then ok "$top: yosys read_slang, synth: no problem, no latch"; else bad "$top: yosys: $(grep -m3 -i 'error' "$W/yosys.$top.log")"; fi
  if iverilog -g2012 -Wall -Wno-timescale -o "$W/$top.vvp" -s $top $files > "$W/iverilog.$top.log" 2>&1
  then ok "$top: icarus -g2012 compiles"; else bad "$top: icarus: $(grep -v ': sorry: ' "$W/iverilog.$top.log" | head -3)"; fi
done

if iverilog -g2012 -Wall -Wno-timescale -o "$W/chk_tb.vvp" -s chk_tb $SV "$ROOT/tb/chk_tb.sv" > "$W/iverilog.log" 2>&1 \
   && vvp -n "$W/chk_tb.vvp" > "$W/chk_tb.out" 2>&1 && grep -q '^chk_tb: .* 0 failed' "$W/chk_tb.out"; then
  ok "icarus chk_tb: $(grep '^chk_tb:' "$W/chk_tb.out")"
else grep -h 'FAIL\|error' "$W/iverilog.log" "$W/chk_tb.out" 2>/dev/null | head -5; bad "icarus chk_tb"; fi

if iverilog -g2012 -Wall -Wno-timescale -o "$W/lane_path_tb.vvp" -s lane_path_tb $SV "$ROOT/tb/lane_path_tb.sv" \
     > "$W/iverilog_path.log" 2>&1 \
   && vvp -n "$W/lane_path_tb.vvp" > "$W/lane_path_tb.out" 2>&1 && grep -q '^lane_path_tb: .* 0 failed' "$W/lane_path_tb.out"
then ok "icarus lane_path_tb: $(grep '^lane_path_tb:' "$W/lane_path_tb.out")"
else grep -h 'FAIL\|error' "$W/iverilog_path.log" "$W/lane_path_tb.out" 2>/dev/null | head -5; bad "icarus lane_path_tb"; fi

echo "test-logic: $pass passed, $fail failed"
[[ $fail -eq 0 ]]
