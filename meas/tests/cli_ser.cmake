# ser_edges, ser_margin and ser_check at the command line
include(${CMAKE_CURRENT_LIST_DIR}/common.cmake)
fresh_dir(cli_ser)
set(C ${ROOT}/tests/cases)
foreach(f ser_edges_wave.txt ser_margin_wave.txt ser_margin_shifts.txt ser_margin_shifts4.txt)
  need_file(${C}/${f})
endforeach()

# Expect a tool's stdout to contain `want`; the exit status is checked by the caller's expectation.
function(expect_out tool want)
  execute_process(COMMAND ${BIN}/${tool} ${ARGN} RESULT_VARIABLE rc OUTPUT_VARIABLE out ERROR_VARIABLE err)
  string(FIND "${out}" "${want}" at)
  if(NOT rc EQUAL 0)
    message(SEND_ERROR "${tool} failed on a known case: ${err}")
  elseif(at EQUAL -1)
    message(SEND_ERROR "${tool}: expected '${want}' in:\n${out}")
  else()
    message(STATUS "${tool} on a known case: ${want}")
  endif()
endfunction()

# Check a trapezoid with 20-80 % edges of 6, 12 and 18 ps against limits of 20 and 15 ps
message(STATUS "ser_edges: known edges")
set(E --wave ${C}/ser_edges_wave.txt --ncols 1 --vdd 0.7 --t0 0 --t1 400e-12)
expect_out(ser_edges "edge_max_ps = 18.00" ${E})
expect_out(ser_edges "ser_edges: PASS" ${E} --limit 20e-12)
execute_process(COMMAND ${BIN}/ser_edges ${E} --limit 15e-12 RESULT_VARIABLE rc OUTPUT_VARIABLE out ERROR_VARIABLE err)
if(rc EQUAL 0 OR NOT out MATCHES "ser_edges: FAIL")
  message(SEND_ERROR "ser_edges should report FAIL for an 18 ps edge against 15 ps:\n${out}${err}")
endif()

message(STATUS "ser_edges: inputs that must fail, each one change from the known edges")
plant(${C}/ser_edges_wave.txt ${D}/edges_garbled.txt "2.000000e-10 0.7000" "2.000000e-10 0.7OOO")
expect_fail(ser_edges "${D}/no_such_file.txt: cannot open" "missing file"
            --wave ${D}/no_such_file.txt --ncols 1 --vdd 0.7 --t0 0 --t1 400e-12)
expect_fail(ser_edges "edges_garbled.txt:5: not a number: '0.7OOO'" "garbled number"
            --wave ${D}/edges_garbled.txt --ncols 1 --vdd 0.7 --t0 0 --t1 400e-12)
expect_fail(ser_edges "the span is empty or outside the waveform" "span past the data"
            --wave ${C}/ser_edges_wave.txt --ncols 1 --vdd 0.7 --t0 0 --t1 500e-12)
expect_fail(ser_edges "no column 3 (it has 2)" "a vector the file lacks"
            --wave ${C}/ser_edges_wave.txt --ncols 2 --vdd 0.7 --t0 0 --t1 400e-12)
expect_fail(ser_edges "--vdd: not a number: '0.7V'" "a unit on --vdd"
            --wave ${C}/ser_edges_wave.txt --ncols 1 --vdd 0.7V --t0 0 --t1 400e-12)

# Check three copies: window 0 .. >=10 ps, margins 3 and >=7 ps of an arrival at 3 ps against a 4 ps goal
message(STATUS "ser_margin: known copies")
set(M --wave ${C}/ser_margin_wave.txt --vdd 0.7 --t0 0 --t1 400e-12)
set(S3 --shifts ${C}/ser_margin_shifts.txt)
expect_out(ser_margin "window_lo_ps = 0.00\nwindow_hi_ps = >=10.00" ${M} ${S3} --ref 1)
expect_out(ser_margin "margin_lo_ps = 3.00 MISS\nmargin_hi_ps = >=7.00 ok" ${M} ${S3} --ref 1 --arrival 3e-12 --goal 4e-12)
expect_out(ser_margin "window_lo_ps = <=-10.00" ${M} ${S3} --ref 1 --limit 10e-12)

# Add a fourth, wrong copy far out from a second file: the high end is now found
expect_out(ser_margin "window_lo_ps = 0.00\nwindow_hi_ps = 10.00\n" --wave ${C}/ser_margin_wave.txt,${C}/ser_edges_wave.txt
           --vdd 0.7 --t0 0 --t1 400e-12 --shifts ${C}/ser_margin_shifts4.txt --ref 1)

message(STATUS "ser_margin: inputs that must fail, each one change from the known copies")
plant(${C}/ser_margin_shifts.txt ${D}/shifts_garbled.txt "\n0\n" "\n0ps\n")
plant(${C}/ser_margin_shifts.txt ${D}/shifts_two.txt "\n10e-12\n" "\n")
expect_fail(ser_margin "shifts_garbled.txt:3: not a number: '0ps'" "garbled shifts" ${M} --shifts ${D}/shifts_garbled.txt --ref 1)
expect_fail(ser_margin "3 vectors for 2 shifts" "fewer shifts than vectors" ${M} --shifts ${D}/shifts_two.txt --ref 1)
expect_fail(ser_margin "${D}/no_such_file.txt: cannot open" "missing wave"
            --wave ${D}/no_such_file.txt --vdd 0.7 --t0 0 --t1 400e-12 ${S3} --ref 1)
expect_fail(ser_margin "missing option --ref" "no --ref" ${M} ${S3})
expect_fail(ser_margin "${D}/no_such_file.txt: cannot open" "missing second file"
            --wave ${C}/ser_margin_wave.txt,${D}/no_such_file.txt --vdd 0.7 --t0 0 --t1 400e-12
            --shifts ${C}/ser_margin_shifts4.txt --ref 1)
expect_fail(ser_margin "no reference copy 3" "reference out of range" ${M} ${S3} --ref 3)

# Write twelve known outputs and their pattern, then check them
message(STATUS "ser_check: known outputs")
execute_process(COMMAND ${BIN}/test_ser_check --write-cases ${D} RESULT_VARIABLE rc)
if(NOT rc EQUAL 0)
  message(FATAL_ERROR "test_ser_check --write-cases ${D} failed")
endif()
set(P --t-first 1e-9 --ui 62.5e-12 --delay 20e-12 --first 1 --last 21)
expect_out(ser_check "ser_check: PASS" --wave ${D}/wave.txt --pattern ${D}/pattern.txt ${P})

# Flip the LSB of symbol 1, the first one checked: the outputs no longer match the pattern
file(READ ${D}/pattern.txt text)
string(REGEX REPLACE "(write-cases\\)\n[01] [01]\n[01]) 0\n" "\\1 1\n" flipped "${text}")
string(REGEX REPLACE "(write-cases\\)\n[01] [01]\n[01]) 1\n" "\\1 0\n" flipped2 "${text}")
if(NOT flipped STREQUAL text)
  file(WRITE ${D}/pattern_flipped.txt "${flipped}")
else()
  file(WRITE ${D}/pattern_flipped.txt "${flipped2}")
endif()
execute_process(COMMAND ${BIN}/ser_check --wave ${D}/wave.txt --pattern ${D}/pattern_flipped.txt ${P}
                RESULT_VARIABLE rc OUTPUT_VARIABLE out ERROR_VARIABLE err)
if(rc EQUAL 0 OR NOT out MATCHES "ser_check: FAIL")
  message(SEND_ERROR "ser_check should report FAIL for a pattern one bit off:\n${out}${err}")
else()
  message(STATUS "ser_check reports FAIL for a pattern one bit off")
endif()

message(STATUS "ser_check: inputs that must fail, each one change from the known outputs")
string(REGEX REPLACE "(write-cases\\)\n[01]) [01]\n" "\\1 2\n" garbled "${text}")
file(WRITE ${D}/pattern_garbled.txt "${garbled}")
file(READ ${D}/wave.txt wave)
string(REGEX REPLACE " [-0-9.e+]+ [-0-9.e+]+\n" "\n" eleven "${wave}")
file(WRITE ${D}/wave_eleven.txt "${eleven}")
expect_fail(ser_check "pattern_garbled.txt:2: expected a symbol 'msb lsb' of 0s and 1s" "garbled pattern"
            --wave ${D}/wave.txt --pattern ${D}/pattern_garbled.txt ${P})
expect_fail(ser_check "${D}/no_such_file.txt: cannot open" "missing pattern"
            --wave ${D}/wave.txt --pattern ${D}/no_such_file.txt ${P})
expect_fail(ser_check "no column 23 (it has 22)" "eleven outputs for twelve"
            --wave ${D}/wave_eleven.txt --pattern ${D}/pattern.txt ${P})
expect_fail(ser_check "missing option --delay" "no --delay"
            --wave ${D}/wave.txt --pattern ${D}/pattern.txt --t-first 1e-9 --ui 62.5e-12 --first 1 --last 21)
