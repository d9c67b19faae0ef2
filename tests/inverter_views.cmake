# Generates the drive 1 inverter twice and checks its views and that they repeat
# cmake -DGENERATOR= -DTEMPLATE= -DNETLIST= -DOUT= -P inverter_views.cmake

set(cell omber12t__inv_1)
file(REMOVE_RECURSE "${OUT}")

foreach(run first second)
  execute_process(
    COMMAND "${GENERATOR}" --template "${TEMPLATE}" --netlist "${NETLIST}" --drive 1 --out "${OUT}/${run}"
    RESULT_VARIABLE code
    OUTPUT_VARIABLE output
    ERROR_VARIABLE errors)
  message(STATUS "${run}: exit ${code}\n${output}${errors}")
  if(NOT code EQUAL 0)
    message(FATAL_ERROR "${run} run: wanted exit 0, got ${code}")
  endif()
endforeach()

# views
set(views mag/${cell}.mag schematic/${cell}.spice gen/${cell}.route)
foreach(view IN LISTS views)
  if(NOT EXISTS "${OUT}/first/${view}")
    message(FATAL_ERROR "missing ${view}")
  endif()
endforeach()
file(GLOB_RECURSE written RELATIVE "${OUT}/first" "${OUT}/first/*")
list(SORT written)
set(wanted ${views})
list(SORT wanted)
if(NOT written STREQUAL wanted)
  message(FATAL_ERROR "wrote ${written}, wanted ${wanted}")
endif()

# route report
file(STRINGS "${OUT}/first/gen/${cell}.route" report)
foreach(line "sites 3" "nets 4" "routed 4")
  list(FIND report "${line}" at)
  if(at EQUAL -1)
    message(FATAL_ERROR "route report lacks '${line}'")
  endif()
endforeach()
list(FILTER report INCLUDE REGEX "^(open|over_budget) ")
if(report)
  message(FATAL_ERROR "route report: ${report}")
endif()

# schematic ports
file(STRINGS "${OUT}/first/schematic/${cell}.spice" header REGEX "^\\.subckt ")
if(NOT header STREQUAL ".subckt ${cell} A Y VPWR VGND")
  message(FATAL_ERROR "schematic header is '${header}'")
endif()

# repeatability
foreach(view IN LISTS views)
  execute_process(COMMAND ${CMAKE_COMMAND} -E compare_files "${OUT}/first/${view}" "${OUT}/second/${view}"
    RESULT_VARIABLE differ)
  if(NOT differ EQUAL 0)
    message(FATAL_ERROR "${view} differs between two runs")
  endif()
endforeach()
