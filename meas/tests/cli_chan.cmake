# chan_loss and chan_pulse at the command line
include(${CMAKE_CURRENT_LIST_DIR}/common.cmake)
fresh_dir(cli_chan)

# Write an ideal 8 dB attenuator, |S21| = 10^(-8/20) = 0.3981072 with no delay
file(WRITE ${D}/ac.txt "1e6 0.3981072 0\n1e11 0.3981072 0\n2e11 0.3981072 0\n")

# Write a 0.5 V trapezoid and the attenuator's answer to it (t vin t vout, to 100 ps)
file(WRITE ${D}/tran.txt "0 0 0 0\n1e-11 0 1e-11 0\n2e-11 0.5 2e-11 0.1990536\n4e-11 0.5 4e-11 0.1990536\n"
                         "5e-11 0 5e-11 0\n1e-10 0 1e-10 0\n")

message(STATUS "known answers")
expect_ok(chan_loss out ${D}/ac.txt 8e9)
if(NOT out MATCHES "loss_db = 8\\.000[0-9]")
  message(SEND_ERROR "chan_loss on an 8 dB attenuator printed: ${out}")
endif()
expect_ok(chan_pulse out ${D}/ac.txt ${D}/tran.txt 1e-10)
if(NOT out MATCHES "pulse_error_pct = 0\\.0[0-9]*\n")
  message(SEND_ERROR "chan_pulse on an exact attenuator printed: ${out}")
endif()

message(STATUS "inputs that must fail, each one change from the known answers")
plant(${D}/ac.txt ${D}/garbled.txt "1e11 0.3981072" "1e11 0.39x")
expect_fail(chan_loss "${D}/no_such_file.txt: cannot open" "missing file" ${D}/no_such_file.txt)
expect_fail(chan_loss "garbled.txt:2: not a number: '0.39x'" "garbled number" ${D}/garbled.txt)
expect_fail(chan_loss "not a frequency: '8GHz'" "frequency with a unit" ${D}/ac.txt 8GHz)
expect_fail(chan_loss "3e+11 Hz lies outside the sweep" "frequency beyond the sweep" ${D}/ac.txt 3e11)
expect_fail(chan_loss "usage: chan_loss" "no arguments")
expect_fail(chan_pulse "${D}/no_such_file.txt: cannot open" "missing transient" ${D}/ac.txt ${D}/no_such_file.txt 1e-10)
expect_fail(chan_pulse "garbled.txt:2: not a number: '0.39x'" "garbled sweep" ${D}/garbled.txt ${D}/tran.txt 1e-10)
expect_fail(chan_pulse "short of its stop time" "transient stopped short" ${D}/ac.txt ${D}/tran.txt 2e-10)
expect_fail(chan_pulse "not a stop time: '4n'" "stop time with a SPICE suffix" ${D}/ac.txt ${D}/tran.txt 4n)
expect_fail(chan_pulse "usage: chan_pulse" "missing arguments" ${D}/ac.txt)
