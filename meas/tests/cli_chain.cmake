# Bench receiver into the logic's checker (DR-21)
include(${CMAKE_CURRENT_LIST_DIR}/common.cmake)
fresh_dir(cli_chain)
if(NOT LANE_IO OR NOT EXISTS ${LANE_IO})
  message(FATAL_ERROR "lane_io '${LANE_IO}' is missing: build it with `make logic` and configure meas with -DLANE_IO=")
endif()

# Generate 40 CK2 cycles (320 symbols) of PRBS7, Gray-coded, as the lane does
execute_process(COMMAND ${LANE_IO} gen --cycles 40 --prbs 7 --gray 1 --stim ${D}/stim.txt --levels ${D}/sent.txt
                RESULT_VARIABLE rc OUTPUT_VARIABLE out ERROR_VARIABLE err)
if(NOT rc EQUAL 0)
  message(FATAL_ERROR "lane_io gen failed: ${out}${err}")
endif()
message(STATUS "${out}")
file(STRINGS ${D}/sent.txt sent REGEX "^[0-3]$")
list(LENGTH sent nsent)
if(NOT nsent EQUAL 320)
  message(FATAL_ERROR "lane_io gen wrote ${nsent} levels, expected 320")
endif()

# Run one case: waveform, rx, then lane_io check; returns the receiver's eye and symbol errors and the
# checker's bit errors and compared bits.
function(chain name)
  expect_ok(pam4_wave out --levels ${D}/sent.txt --out ${D}/${name}_wave.txt ${ARGN})
  message(STATUS "${name}: ${out}")
  expect_ok(rx out --wave ${D}/${name}_wave.txt --ui 62.5e-12 --t0 100e-12 --n 320 --ref ${D}/sent.txt
            --out ${D}/${name}_decisions.txt)
  figure("${out}" eye_mv eye)
  figure("${out}" latency_sym latency)
  if(NOT latency EQUAL 0)
    message(SEND_ERROR "${name}: rx found latency ${latency}, expected 0")
  endif()
  execute_process(COMMAND ${LANE_IO} check --levels ${D}/${name}_decisions.txt --prbs 7 --gray 1
                  RESULT_VARIABLE rc OUTPUT_VARIABLE out ERROR_VARIABLE err)
  if(NOT rc EQUAL 0)
    message(FATAL_ERROR "${name}: lane_io check failed: ${out}${err}")
  endif()
  figure("${out}" bit_errors errors)
  figure("${out}" bits_compared compared)

  # Count the decisions that differ from the levels sent, and where
  file(STRINGS ${D}/${name}_decisions.txt decided)
  set(wrong "")
  foreach(k RANGE 319)
    list(GET decided ${k} d)
    list(GET sent ${k} s)
    if(NOT d EQUAL s)
      list(APPEND wrong ${k})
    endif()
  endforeach()
  message(STATUS "${name}: eye ${eye} mV, wrong decisions at [${wrong}], ${errors} bit errors in ${compared} bits")
  set(eye ${eye} PARENT_SCOPE)
  set(wrong "${wrong}" PARENT_SCOPE)
  set(errors ${errors} PARENT_SCOPE)
  set(compared ${compared} PARENT_SCOPE)
endfunction()

# Expect an open eye to pass error-free through the checker
chain(open)
if(NOT eye GREATER 39 OR NOT "${wrong}" STREQUAL "" OR NOT errors EQUAL 0 OR NOT compared GREATER 500)
  message(SEND_ERROR "open eye: expected a 40 mV eye, no wrong decision and 0 bit errors in more than 500 bits")
endif()

# Plant three symbols at a neighbouring level, after the checker's lock: Gray neighbours differ in one bit
chain(planted --plant 100,181,262)
if(NOT "${wrong}" STREQUAL "100;181;262" OR NOT errors EQUAL 3 OR NOT compared GREATER 500)
  message(SEND_ERROR "planted: expected wrong decisions at 100, 181 and 262 alone, and 3 bit errors")
endif()

# Close sub-eye 1 to -30 mV: a quarter of the symbols lie across its threshold
chain(closed --subeye-mv 40,-30,40)
if(NOT eye LESS 0 OR "${wrong}" STREQUAL "" OR NOT errors GREATER 0)
  message(SEND_ERROR "closed eye: expected a negative eye, wrong decisions and bit errors")
endif()
