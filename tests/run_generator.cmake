# Runs omber-gen once and checks its exit code, message and output folder
# cmake -DGENERATOR= -DTEMPLATE= -DNETLIST= -DDRIVE= -DOUT= [-DMESSAGE=regex] [-DEXTRA=args] -P run_generator.cmake

file(REMOVE_RECURSE "${OUT}")
file(MAKE_DIRECTORY "${OUT}")
separate_arguments(extra UNIX_COMMAND "${EXTRA}")

execute_process(
  COMMAND "${GENERATOR}" --template "${TEMPLATE}" --netlist "${NETLIST}" --drive "${DRIVE}" --out "${OUT}" ${extra}
  RESULT_VARIABLE code
  OUTPUT_VARIABLE output
  ERROR_VARIABLE errors)
message(STATUS "exit ${code}\n${output}${errors}")
file(GLOB_RECURSE written LIST_DIRECTORIES true RELATIVE "${OUT}" "${OUT}/*")
list(LENGTH written leftovers)

# bad input
if(NOT "${MESSAGE}" STREQUAL "")
  if(NOT code EQUAL 1)
    message(FATAL_ERROR "wanted exit 1, got ${code}")
  endif()
  if(NOT errors MATCHES "^omber-gen: error: [^\n]*${MESSAGE}")
    message(FATAL_ERROR "message does not match '${MESSAGE}'")
  endif()
  if(leftovers GREATER 0)
    message(FATAL_ERROR "failed run left files behind: ${written}")
  endif()
  return()
endif()

# good input
if(NOT code EQUAL 0)
  message(FATAL_ERROR "wanted exit 0, got ${code}")
endif()
foreach(view mag/*.mag schematic/*.spice gen/*.route)
  file(GLOB found "${OUT}/${view}")
  list(LENGTH found count)
  if(NOT count EQUAL 1)
    message(FATAL_ERROR "wanted one ${view}, found ${count}")
  endif()
endforeach()
file(GLOB report "${OUT}/gen/*.route")
file(STRINGS "${report}" opens REGEX "^open ")
if(opens)
  message(FATAL_ERROR "open nets: ${opens}")
endif()
