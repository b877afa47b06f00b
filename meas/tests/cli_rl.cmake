# rl at the command line
include(${CMAKE_CURRENT_LIST_DIR}/common.cmake)
fresh_dir(cli_rl)
set(S ${ROOT}/tests/cases/meas_rl_pads.txt)
need_file(${S})

# Check 100 ohm in parallel with 100 fF: 12.261 dB, worst at 8 GHz
message(STATUS "the pads' sweep")
expect_ok(rl out --sweep ${S})
message(STATUS "${out}")
if(NOT out MATCHES "^rl_db = 12\\.26[01][0-9]\n")
  message(SEND_ERROR "expected rl_db = 12.261 +- 0.001, got:\n${out}")
endif()

# Check against 50 ohm: 100 ohm alone is 9.54 dB there, so the figure falls below 10 dB
expect_ok(rl out50 --sweep ${S} --z0 50)
if(NOT out50 MATCHES "^rl_db = [0-9]\\.[0-9]+\n")
  message(SEND_ERROR "against 50 ohm the return loss should be below 10 dB, got:\n${out50}")
endif()

message(STATUS "inputs that must fail, each one change from the pads' sweep")
file(READ ${S} text)
string(REGEX REPLACE "([-0-9.e+]+ +[-0-9.e+]+) +[-0-9.e+]+ *\n" "\\1\n" text "${text}")
file(WRITE ${D}/two_columns.txt "${text}")
plant(${S} ${D}/garbled.txt " 9.00000000e+07  9.99968024e+01" " 9.00000000e+07  9.99968O24e+01")
expect_fail(rl "${D}/no_such_file.txt: cannot open" "missing file" --sweep ${D}/no_such_file.txt)
expect_fail(rl "two_columns.txt:3: 2 columns, expected 3" "two columns" --sweep ${D}/two_columns.txt)
expect_fail(rl "garbled.txt:4: not a number: '9.99968O24e+01'" "garbled number" --sweep ${D}/garbled.txt)
expect_fail(rl "does not cover 1e+07 Hz .. 9e+09 Hz" "band beyond the sweep" --sweep ${S} --fmax 9e9)
expect_fail(rl "does not cover 1e+06 Hz .. 8e+09 Hz" "band below the sweep" --sweep ${S} --fmin 1e6)
expect_fail(rl "--z0: not a number: '100ohm'" "a unit on --z0" --sweep ${S} --z0 100ohm)
expect_fail(rl "missing option --sweep" "no --sweep" --z0 100)
