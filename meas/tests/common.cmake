# Helpers of the command-line tests

# Give the test an empty folder of its own under the build tree.
function(fresh_dir name)
  set(d ${BIN}/${name})
  file(REMOVE_RECURSE ${d})
  file(MAKE_DIRECTORY ${d})
  set(D ${d} PARENT_SCOPE)
endfunction()

# Stop when an input that the test relies on is absent, so that no negative case passes on a missing file.
function(need_file path)
  if(NOT EXISTS ${path})
    message(FATAL_ERROR "input ${path} is missing")
  endif()
endfunction()

# Run a tool that must succeed; its stdout goes to out_var.
function(expect_ok tool out_var)
  execute_process(COMMAND ${BIN}/${tool} ${ARGN} RESULT_VARIABLE rc OUTPUT_VARIABLE out ERROR_VARIABLE err)
  if(NOT rc EQUAL 0)
    message(FATAL_ERROR "${tool} failed on a valid input: ${ARGN}\n${out}${err}")
  endif()
  set(${out_var} "${out}" PARENT_SCOPE)
endfunction()

# Run a tool that must exit non-zero with "TOOL: error: " and the expected text on stderr.
# The expected text is a plain substring, not a pattern.
function(expect_fail tool expected why)
  execute_process(COMMAND ${BIN}/${tool} ${ARGN} RESULT_VARIABLE rc OUTPUT_VARIABLE out ERROR_VARIABLE err)
  string(STRIP "${err}" err)
  string(FIND "${err}" "${expected}" at)
  if(rc EQUAL 0)
    message(SEND_ERROR "${tool} should fail (${why}) but exited 0:\n${out}")
  elseif(NOT err MATCHES "^${tool}: error: ")
    message(SEND_ERROR "${tool} failed (${why}) without its error line: ${err}")
  elseif(at EQUAL -1)
    message(SEND_ERROR "${tool} failed (${why}) with another message: '${err}', expected '${expected}'")
  else()
    message(STATUS "fails as it should (${why}): ${err}")
  endif()
endfunction()

# Copy a valid input with exactly one change: `old` must occur once in src and is replaced by `new`.
function(plant src dst old new)
  need_file(${src})
  file(READ ${src} text)
  string(FIND "${text}" "${old}" first)
  string(FIND "${text}" "${old}" last REVERSE)
  if(first EQUAL -1 OR NOT first EQUAL last)
    message(FATAL_ERROR "plant: '${old}' must occur exactly once in ${src}")
  endif()
  string(REPLACE "${old}" "${new}" text "${text}")
  file(WRITE ${dst} "${text}")
endfunction()

# Read `name = value` from a tool's stdout.
function(figure out name var)
  if(NOT out MATCHES "(^|\n)${name} = ([-0-9.eE+]+)")
    message(FATAL_ERROR "no ${name} in:\n${out}")
  endif()
  set(${var} ${CMAKE_MATCH_2} PARENT_SCOPE)
endfunction()

# Copy a valid input with every `old` replaced by `new`, for a defect that spans the file (a probe's sign).
function(plant_every src dst old new)
  need_file(${src})
  file(READ ${src} text)
  string(FIND "${text}" "${old}" first)
  if(first EQUAL -1)
    message(FATAL_ERROR "plant_every: '${old}' does not occur in ${src}")
  endif()
  string(REPLACE "${old}" "${new}" text "${text}")
  file(WRITE ${dst} "${text}")
endfunction()
