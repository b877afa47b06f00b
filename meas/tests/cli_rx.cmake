# rx at the command line
include(${CMAKE_CURRENT_LIST_DIR}/common.cmake)
fresh_dir(cli_rx)
set(C ${ROOT}/tests/cases)
set(WAVE ${C}/meas_rx_review_wave.txt)
set(REF ${C}/meas_rx_review_ref.txt)
need_file(${WAVE})
need_file(${REF})
set(OUT ${D}/decisions.txt)
set(GOOD --wave ${WAVE} --ui 62.5e-12 --t0 100e-12 --n 64 --ref ${REF})

# Compare decimals as integers scaled by 1e4, since cmake's math is integer only
function(near name got want tol)
  foreach(v got want tol)
    string(REGEX MATCH "^(-?)([0-9]*)\\.?([0-9]*)" _ "${${v}}")
    set(sign ${CMAKE_MATCH_1})
    set(int ${CMAKE_MATCH_2})
    set(frac "${CMAKE_MATCH_3}0000")
    string(SUBSTRING "${frac}" 0 4 frac)
    if(int STREQUAL "")
      set(int 0)
    endif()
    math(EXPR s_${v} "${sign}(${int} * 10000 + 1${frac} - 10000)")
  endforeach()
  math(EXPR d "${s_got} - ${s_want}")
  if(d LESS 0)
    math(EXPR d "-(${d})")
  endif()
  if(d GREATER s_tol)
    message(SEND_ERROR "${name} = ${got}, expected ${want} +- ${tol}")
  endif()
endfunction()

# Check the review case: heights 40/37/41 mV, widths 0.28/0.36/0.31 UI, latency 3
message(STATUS "the review case")
expect_ok(rx out ${GOOD} --out ${OUT})
message(STATUS "${out}")
figure("${out}" eye_mv eye_mv)
figure("${out}" eye_ui eye_ui)
figure("${out}" latency_sym lat)
figure("${out}" eye_mv_1 h1)
figure("${out}" eye_ui_0 w0)
figure("${out}" eye_ui_1 w1)
near(eye_mv ${eye_mv} 37.0 0.001)
near(eye_mv_1 ${h1} 37.0 0.001)
near(eye_ui ${eye_ui} 0.28 0.008)
near(eye_ui_0 ${w0} 0.28 0.008)
near(eye_ui_1 ${w1} 0.36 0.008)
if(NOT lat STREQUAL "3")
  message(SEND_ERROR "latency_sym = ${lat}, expected 3")
endif()

# Check that these figures alone are printed, each once
string(REGEX MATCHALL "[^\n]*=[^\n]*" lines "${out}")
set(names "")
foreach(l ${lines})
  string(REGEX REPLACE " = .*" "" n "${l}")
  list(APPEND names ${n})
endforeach()
set(want eye_mv eye_ui phase_ps latency_sym eye_mv_0 eye_mv_1 eye_mv_2 eye_ui_0 eye_ui_1 eye_ui_2
    level_mv_0 level_mv_1 level_mv_2 level_mv_3)
if(NOT "${names}" STREQUAL "${want}")
  message(SEND_ERROR "rx's '=' lines are ${names}, expected ${want}")
endif()

# Check the decisions: 64 levels, from symbol 3 on the reference
file(STRINGS ${OUT} all_lines)
file(STRINGS ${OUT} dec REGEX "^[0-3]$")
list(LENGTH dec ndec)
list(LENGTH all_lines nlines)
if(NOT ndec EQUAL 64 OR NOT nlines EQUAL 64)
  message(SEND_ERROR "${ndec} decisions in ${nlines} lines, expected 64 and nothing else")
endif()
file(STRINGS ${REF} ref REGEX "^[0-3]$")
list(SUBLIST dec 3 61 dec_aligned)
list(SUBLIST ref 0 61 ref_head)
if(NOT "${dec_aligned}" STREQUAL "${ref_head}")
  message(SEND_ERROR "decisions 3..63 differ from the reference")
endif()

message(STATUS "inputs that must fail, each one change from the review case")
plant(${WAVE} ${D}/garbled_wave.txt " 1.62490000e-10  -1.75000000e-01" " 1.62490000e-10  -1.7500000Oe-01")
plant(${REF} ${D}/garbled_ref.txt "--write-cases)\n3\n" "--write-cases)\n5\n")
expect_fail(rx "${D}/no_such_file.txt: cannot open" "missing waveform"
            --wave ${D}/no_such_file.txt --ui 62.5e-12 --t0 100e-12 --n 64 --ref ${REF} --out ${OUT})
expect_fail(rx "garbled_wave.txt:4: not a number: '-1.7500000Oe-01'" "garbled waveform"
            --wave ${D}/garbled_wave.txt --ui 62.5e-12 --t0 100e-12 --n 64 --ref ${REF} --out ${OUT})
expect_fail(rx "${D}/no_such_file.txt: cannot open" "missing reference"
            --wave ${WAVE} --ui 62.5e-12 --t0 100e-12 --n 64 --ref ${D}/no_such_file.txt --out ${OUT})
expect_fail(rx "garbled_ref.txt:2: not a level 0..3: '5'" "garbled reference"
            --wave ${WAVE} --ui 62.5e-12 --t0 100e-12 --n 64 --ref ${D}/garbled_ref.txt --out ${OUT})
expect_fail(rx "no column 1 (it has 1)" "the reference given as the waveform"
            --wave ${REF} --ui 62.5e-12 --t0 100e-12 --n 64 --ref ${REF} --out ${OUT})
expect_fail(rx "missing option --ref" "no --ref" --wave ${WAVE} --ui 62.5e-12 --t0 100e-12 --n 64 --out ${OUT})
expect_fail(rx "missing option --out" "no --out" ${GOOD})
expect_fail(rx "--step: not a number: '0.25e-12x'" "garbled --step" ${GOOD} --out ${OUT} --step 0.25e-12x)
expect_fail(rx "--n: not an integer: '6.4e1'" "garbled --n"
            --wave ${WAVE} --ui 62.5e-12 --t0 100e-12 --n 6.4e1 --ref ${REF} --out ${OUT})
expect_fail(rx "unknown option '--phase'" "unknown option" ${GOOD} --out ${OUT} --phase 3)
expect_fail(rx "lies outside the waveform" "window before the waveform"
            --wave ${WAVE} --ui 62.5e-12 --t0 0 --n 64 --ref ${REF} --out ${OUT})
expect_fail(rx "lies outside the waveform" "window past the waveform"
            --wave ${WAVE} --ui 62.5e-12 --t0 100e-12 --n 65 --ref ${REF} --out ${OUT})
expect_fail(rx "holds all four levels" "N too small for four levels"
            --wave ${WAVE} --ui 62.5e-12 --t0 100e-12 --n 3 --ref ${REF} --out ${OUT})
expect_fail(rx "/nonexistent_dir/decisions.txt: cannot write" "unwritable decisions"
            ${GOOD} --out /nonexistent_dir/decisions.txt)
