# chan_loss and chan_pulse from the command line: a known answer, then a missing file, a garbled number,
# a bad argument and a transient that stopped short, each of which must exit non-zero with a message.
# Run as: cmake -DBIN=<build dir> -DROOT=<repo> -P cli_chan.cmake
set(D ${BIN}/cli_chan)
file(MAKE_DIRECTORY ${D})
# An ideal 8 dB attenuator: |S21| = 10^(-8/20) = 0.3981072, no delay.
file(WRITE ${D}/ac.txt "1e6 0.3981072 0\n1e11 0.3981072 0\n2e11 0.3981072 0\n")
file(WRITE ${D}/garbled.txt "1e6 0.3981072 0\n1e11 0.39x 0\n")
# A 0.5 V trapezoid and the attenuator's answer to it, t vin t vout, to 100 ps.
file(WRITE ${D}/tran.txt "0 0 0 0\n1e-11 0 1e-11 0\n2e-11 0.5 2e-11 0.1990536\n4e-11 0.5 4e-11 0.1990536\n"
                         "5e-11 0 5e-11 0\n1e-10 0 1e-10 0\n")

function(expect_ok out_var)
  execute_process(COMMAND ${ARGN} RESULT_VARIABLE rc OUTPUT_VARIABLE out ERROR_VARIABLE err)
  if(NOT rc EQUAL 0)
    message(FATAL_ERROR "expected success: ${ARGN}\n${out}${err}")
  endif()
  set(${out_var} "${out}" PARENT_SCOPE)
endfunction()

function(expect_fail pattern)
  execute_process(COMMAND ${ARGN} RESULT_VARIABLE rc OUTPUT_VARIABLE out ERROR_VARIABLE err)
  if(rc EQUAL 0)
    message(FATAL_ERROR "expected a failure: ${ARGN}\n${out}")
  endif()
  if(NOT err MATCHES "${pattern}")
    message(FATAL_ERROR "expected a message matching '${pattern}': ${ARGN}\n${err}")
  endif()
endfunction()

expect_ok(out ${BIN}/chan_loss ${D}/ac.txt 8e9)
if(NOT out MATCHES "loss_db = 8\\.000[0-9]")
  message(FATAL_ERROR "chan_loss on an 8 dB attenuator printed: ${out}")
endif()
expect_ok(out ${BIN}/chan_pulse ${D}/ac.txt ${D}/tran.txt 1e-10)
if(NOT out MATCHES "pulse_error_pct = 0\\.0[0-9]*\n")
  message(FATAL_ERROR "chan_pulse on an exact attenuator printed: ${out}")
endif()

expect_fail("cannot open" ${BIN}/chan_loss ${D}/no_such_file.txt)
expect_fail("not a number" ${BIN}/chan_loss ${D}/garbled.txt)
expect_fail("not a frequency" ${BIN}/chan_loss ${D}/ac.txt 8GHz)
expect_fail("outside the sweep" ${BIN}/chan_loss ${D}/ac.txt 3e11)
expect_fail("usage" ${BIN}/chan_loss)
expect_fail("cannot open" ${BIN}/chan_pulse ${D}/ac.txt ${D}/no_such_file.txt 1e-10)
expect_fail("not a number" ${BIN}/chan_pulse ${D}/garbled.txt ${D}/tran.txt 1e-10)
expect_fail("short of its stop time" ${BIN}/chan_pulse ${D}/ac.txt ${D}/tran.txt 2e-10)
expect_fail("not a stop time" ${BIN}/chan_pulse ${D}/ac.txt ${D}/tran.txt 4n)
expect_fail("usage" ${BIN}/chan_pulse ${D}/ac.txt)
