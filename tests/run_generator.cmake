# Runs omber-gen once and checks its exit code, message and output folder
# cmake -DGENERATOR= -DTEMPLATE= -DNETLIST= -DDRIVE= -DOUT= [-DMESSAGE=regex] [-DEXTRA=args]
#       [-DTEMPLATE_SET="key value"] [-DTEMPLATE_DROP=key] [-DNEST=depth] [-DPREPARE="file:path folder:path"]
#       -P run_generator.cmake
cmake_minimum_required(VERSION 3.16)

file(REMOVE_RECURSE "${OUT}")
file(MAKE_DIRECTORY "${OUT}")
string(REPLACE "@OUT@" "${OUT}" EXTRA "${EXTRA}")
separate_arguments(extra UNIX_COMMAND "${EXTRA}")

# a template with one line changed or dropped, next to the output folder
if(NOT "${TEMPLATE_SET}${TEMPLATE_DROP}" STREQUAL "")
  file(READ "${TEMPLATE}" text)
  if(NOT "${TEMPLATE_SET}" STREQUAL "")
    string(REGEX MATCH "^[^ ]+" key "${TEMPLATE_SET}")
    set(replacement "${TEMPLATE_SET}")
  else()
    set(key "${TEMPLATE_DROP}")
    set(replacement "")
  endif()
  string(REPLACE "." "\\." pattern "${key}")
  string(REGEX REPLACE "(^|\n)${pattern}[ \t][^\n]*" "\\1${replacement}" edited "${text}")
  if(edited STREQUAL text)
    message(FATAL_ERROR "template has no line for ${key}")
  endif()
  set(TEMPLATE "${OUT}.tmpl")
  file(WRITE "${TEMPLATE}" "${edited}")
endif()

# a netlist whose @OPEN@ and @CLOSE@ become NEST parentheses
if(NOT "${NEST}" STREQUAL "")
  file(READ "${NETLIST}" text)
  string(REPEAT "(" ${NEST} open)
  string(REPEAT ")" ${NEST} close)
  string(REPLACE "@OPEN@" "${open}" text "${text}")
  string(REPLACE "@CLOSE@" "${close}" text "${text}")
  set(NETLIST "${OUT}.sp")
  file(WRITE "${NETLIST}" "${text}")
endif()

# files and folders in the way of the views
separate_arguments(prepare UNIX_COMMAND "${PREPARE}")
foreach(item IN LISTS prepare)
  string(REGEX MATCH "^(file|folder):(.+)$" matched "${item}")
  if(NOT matched)
    message(FATAL_ERROR "PREPARE takes file:PATH or folder:PATH, not ${item}")
  endif()
  if(CMAKE_MATCH_1 STREQUAL "file")
    get_filename_component(parent "${OUT}/${CMAKE_MATCH_2}" DIRECTORY)
    file(MAKE_DIRECTORY "${parent}")
    file(WRITE "${OUT}/${CMAKE_MATCH_2}" "in the way\n")
  else()
    file(MAKE_DIRECTORY "${OUT}/${CMAKE_MATCH_2}")
  endif()
endforeach()
file(GLOB_RECURSE before LIST_DIRECTORIES true RELATIVE "${OUT}" "${OUT}/*")

execute_process(
  COMMAND "${GENERATOR}" --template "${TEMPLATE}" --netlist "${NETLIST}" --drive "${DRIVE}" --out "${OUT}" ${extra}
  RESULT_VARIABLE code
  OUTPUT_VARIABLE output
  ERROR_VARIABLE errors)
message(STATUS "exit ${code}\n${output}${errors}")
file(GLOB_RECURSE written LIST_DIRECTORIES true RELATIVE "${OUT}" "${OUT}/*")

# bad input
if(NOT "${MESSAGE}" STREQUAL "")
  if(NOT code EQUAL 1)
    message(FATAL_ERROR "wanted exit 1, got ${code}")
  endif()
  if(NOT errors MATCHES "^omber-gen: error: [^\n]*${MESSAGE}")
    message(FATAL_ERROR "message does not match '${MESSAGE}'")
  endif()
  if(NOT written STREQUAL before)
    message(FATAL_ERROR "failed run changed the output folder from '${before}' to '${written}'")
  endif()
  foreach(item IN LISTS prepare)
    if(item MATCHES "^file:(.+)$")
      file(READ "${OUT}/${CMAKE_MATCH_1}" kept)
      if(NOT kept STREQUAL "in the way\n")
        message(FATAL_ERROR "failed run changed ${CMAKE_MATCH_1}")
      endif()
    endif()
  endforeach()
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
