# The serialiser's tools at the command line: ser_edges on a known trapezoid (slowest edge 18 ps, limit
# 15 ps fails, 20 ps passes), ser_margin on three copies (window 0 .. >=10 ps, margins 3 and >=7 ps of an
# arrival at 3 ps against a 4 ps goal), and missing, garbled or inconsistent inputs, each of which must exit non-zero with a message.
set(C ${ROOT}/tests/cases)

function(expect_fail tool why)
  execute_process(COMMAND ${BIN}/${tool} ${ARGN} RESULT_VARIABLE rc OUTPUT_VARIABLE out ERROR_VARIABLE err)
  if(rc EQUAL 0)
    message(SEND_ERROR "${tool} should fail (${why}) but exited 0:\n${out}")
  elseif(NOT why MATCHES "^verdict" AND NOT err MATCHES "${tool}: error: ")
    message(SEND_ERROR "${tool} failed (${why}) without a message: ${err}")
  else()
    string(STRIP "${err}" err)
    message(STATUS "fails as it should (${why}): ${err}")
  endif()
endfunction()

function(expect_out tool want)
  execute_process(COMMAND ${BIN}/${tool} ${ARGN} RESULT_VARIABLE rc OUTPUT_VARIABLE out ERROR_VARIABLE err)
  if(NOT rc EQUAL 0)
    message(SEND_ERROR "${tool} failed on a known case: ${err}")
  elseif(NOT out MATCHES "${want}")
    message(SEND_ERROR "${tool}: expected '${want}' in:\n${out}")
  else()
    message(STATUS "${tool} on a known case: ${want}")
  endif()
endfunction()

set(E --wave ${C}/ser_edges_wave.txt --ncols 1 --vdd 0.7 --t0 0 --t1 400e-12)
expect_out(ser_edges "edge_max_ps = 18.00" ${E})
expect_out(ser_edges "ser_edges: PASS" ${E} --limit 20e-12)
expect_fail(ser_edges "verdict: an 18 ps edge against 15 ps" ${E} --limit 15e-12)
expect_fail(ser_edges "missing file" --wave ${C}/ser_no_such_file.txt --ncols 1 --vdd 0.7 --t0 0 --t1 400e-12)
expect_fail(ser_edges "garbled file" --wave ${C}/meas_garbled_wave.txt --ncols 1 --vdd 0.7 --t0 0 --t1 1e-12)
expect_fail(ser_edges "span past the data" --wave ${C}/ser_edges_wave.txt --ncols 1 --vdd 0.7 --t0 0 --t1 500e-12)
expect_fail(ser_edges "no such vector" --wave ${C}/ser_edges_wave.txt --ncols 2 --vdd 0.7 --t0 0 --t1 400e-12)
expect_fail(ser_edges "garbled --vdd" --wave ${C}/ser_edges_wave.txt --ncols 1 --vdd 0.7V --t0 0 --t1 400e-12)

set(M --wave ${C}/ser_margin_wave.txt --vdd 0.7 --t0 0 --t1 400e-12)
expect_out(ser_margin "window_lo_ps = 0.00\nwindow_hi_ps = >=10.00" ${M} --shifts ${C}/ser_margin_shifts.txt --ref 1)
expect_out(ser_margin "margin_lo_ps = 3.00 MISS\nmargin_hi_ps = >=7.00 ok" ${M} --shifts ${C}/ser_margin_shifts.txt
           --ref 1 --arrival 3e-12 --goal 4e-12)
expect_out(ser_margin "window_lo_ps = <=-10.00" ${M} --shifts ${C}/ser_margin_shifts.txt --ref 1 --limit 10e-12)
expect_fail(ser_margin "garbled shifts" ${M} --shifts ${C}/ser_margin_shifts_bad.txt --ref 1)
expect_fail(ser_margin "fewer shifts than vectors" ${M} --shifts ${C}/ser_margin_shifts_two.txt --ref 1)
expect_fail(ser_margin "missing wave" --wave ${C}/ser_no_such_file.txt --vdd 0.7 --t0 0 --t1 400e-12
            --shifts ${C}/ser_margin_shifts.txt --ref 1)
expect_fail(ser_margin "no --ref" ${M} --shifts ${C}/ser_margin_shifts.txt)
# the copies and a fourth, wrong one (far out) in a second file: the high end is now found; a missing second
# file fails
expect_out(ser_margin "window_lo_ps = 0.00\nwindow_hi_ps = 10.00\n" --wave ${C}/ser_margin_wave.txt,${C}/ser_edges_wave.txt
           --vdd 0.7 --t0 0 --t1 400e-12 --shifts ${C}/ser_margin_shifts4.txt --ref 1)
expect_fail(ser_margin "missing second file" --wave ${C}/ser_margin_wave.txt,${C}/ser_no_such_file.txt --vdd 0.7
            --t0 0 --t1 400e-12 --shifts ${C}/ser_margin_shifts4.txt --ref 1)
expect_fail(ser_margin "reference out of range" ${M} --shifts ${C}/ser_margin_shifts.txt --ref 3)

set(S --wave ${C}/ser_edges_wave.txt --t-first 100e-12 --ui 62.5e-12 --delay 20e-12 --first 1 --last 2)
expect_fail(ser_check "garbled pattern" ${S} --pattern ${C}/ser_pattern_bad.txt)
expect_fail(ser_check "missing pattern" ${S} --pattern ${C}/ser_no_such_file.txt)
expect_fail(ser_check "a one-vector wave for twelve outputs" ${S} --pattern ${C}/ser_pattern.txt)
expect_fail(ser_check "no --delay" --wave ${C}/ser_edges_wave.txt --t-first 100e-12 --ui 62.5e-12 --first 1
            --last 2 --pattern ${C}/ser_pattern.txt)
