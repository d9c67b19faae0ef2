# omber-gen runs on good and bad netlists

set(omber_template "${PROJECT_SOURCE_DIR}/template/omber12t.tmpl")
set(omber_cases "${CMAKE_CURRENT_SOURCE_DIR}/cases")

# generator_case(NAME NETLIST file [DRIVE n] [MESSAGE regex] [ARGS ...] [KNOWN_MISS])
# A case with MESSAGE must fail with exit 1 and that message and write nothing.
# A case without one must write the three views with every net routed.
function(generator_case name)
  cmake_parse_arguments(PARSE_ARGV 1 case "KNOWN_MISS" "NETLIST;DRIVE;MESSAGE" "ARGS")
  if(NOT DEFINED case_DRIVE)
    set(case_DRIVE 1)
  endif()
  string(JOIN " " extra ${case_ARGS})
  add_test(NAME ${name}
    COMMAND ${CMAKE_COMMAND}
      -DGENERATOR=$<TARGET_FILE:omber-gen>
      -DTEMPLATE=${omber_template}
      -DNETLIST=${case_NETLIST}
      -DDRIVE=${case_DRIVE}
      -DOUT=${CMAKE_CURRENT_BINARY_DIR}/out/${name}
      -DMESSAGE=${case_MESSAGE}
      -DEXTRA=${extra}
      -P ${CMAKE_CURRENT_SOURCE_DIR}/run_generator.cmake)
  set(labels generator)
  if(case_KNOWN_MISS)
    list(APPEND labels known_miss)
  endif()
  set_tests_properties(${name} PROPERTIES LABELS "${labels}" TIMEOUT 30)
endfunction()

# unparsable SPICE
generator_case(unbalanced_braces NETLIST ${omber_cases}/unbalanced_braces.sp MESSAGE "unbalanced brackets")
generator_case(orphan_continuation NETLIST ${omber_cases}/orphan_continuation.sp
  MESSAGE "orphan_continuation.sp:2: continuation with nothing before it")
generator_case(outside_subckt NETLIST ${omber_cases}/outside_subckt.sp MESSAGE "statement outside .subckt: XMN9")
generator_case(unknown_parameter NETLIST ${omber_cases}/unknown_parameter.sp
  MESSAGE "cannot evaluate '0.65 \\* drv': unknown parameter drv")
generator_case(divide_by_zero NETLIST ${omber_cases}/divide_by_zero.sp MESSAGE "division by zero")

# device models
generator_case(unlisted_model NETLIST ${omber_cases}/unlisted_model.sp
  MESSAGE "unknown device model sky130_fd_pr__nfet_g5v0d10v5")
generator_case(foreign_model NETLIST ${omber_cases}/foreign_model.sp MESSAGE "unknown device model nokit__nfet_01v8")

# model bins
generator_case(w_at_bin NETLIST ${omber_cases}/w_at_bin.sp)
generator_case(w_below_bin NETLIST ${omber_cases}/w_below_bin.sp
  MESSAGE "W of XMN0 \\(0.415000 um\\) is below the bin of sky130_fd_pr__nfet_01v8")
generator_case(w_off_grid_below_bin NETLIST ${omber_cases}/w_off_grid_below_bin.sp
  MESSAGE "(below the bin|5 nm grid)")
generator_case(l_at_bin NETLIST ${omber_cases}/long_gate.sp)
generator_case(l_below_bin NETLIST ${omber_cases}/l_below_bin.sp
  MESSAGE "L of XMP2 \\(0.345000 um\\) is below the bin of sky130_fd_pr__pfet_01v8_lvt")

# drives against the rows: p 2.22 to 3.68 um, n 0.41 to 1.48 um, four fingers
set(too_wide "does not fit the rows")
generator_case(inv_drive_4_fits NETLIST ${PROJECT_SOURCE_DIR}/cells/inv.sp DRIVE 4)
generator_case(inv_drive_5_fits NETLIST ${PROJECT_SOURCE_DIR}/cells/inv.sp DRIVE 5)
generator_case(inv_drive_6_too_wide NETLIST ${PROJECT_SOURCE_DIR}/cells/inv.sp DRIVE 6
  MESSAGE "omber12t__inv_6: XMP0 needs 5 fingers.*${too_wide}")
generator_case(p_row_full NETLIST ${omber_cases}/prow.sp DRIVE 5.84)
generator_case(p_row_overfull NETLIST ${omber_cases}/prow.sp DRIVE 5.845 MESSAGE "XMP0 needs 5 fingers.*${too_wide}")
generator_case(n_row_full NETLIST ${omber_cases}/nrow.sp DRIVE 4.28)
generator_case(n_row_overfull NETLIST ${omber_cases}/nrow.sp DRIVE 4.285 MESSAGE "XMN0 needs 5 fingers.*${too_wide}")

# ports, bodies and names
generator_case(port_without_device NETLIST ${omber_cases}/port_without_device.sp MESSAGE "port B has no device")
generator_case(body_on_signal NETLIST ${omber_cases}/body_on_signal.sp MESSAGE "body of XMN0 must be VGND")
generator_case(body_on_wrong_rail NETLIST ${omber_cases}/body_on_wrong_rail.sp MESSAGE "body of XMP0 must be VPWR")
generator_case(no_vpwr_port NETLIST ${omber_cases}/no_vpwr_port.sp MESSAGE "inv has no VPWR port")
generator_case(no_vgnd_port NETLIST ${omber_cases}/no_vgnd_port.sp MESSAGE "inv has no VGND port")
generator_case(device_twice NETLIST ${omber_cases}/device_twice.sp MESSAGE ":5: device XMN0 is listed twice")

# port directions from *.PININFO
generator_case(pininfo_unknown_port NETLIST ${omber_cases}/pininfo_unknown_port.sp
  MESSAGE ".PININFO names B, which is not a port")
generator_case(pininfo_bad_code NETLIST ${omber_cases}/pininfo_bad_code.sp
  MESSAGE "pininfo_bad_code.sp:3: .PININFO entry Y:Z is not NAME:I, NAME:O or NAME:B")
generator_case(pininfo_twice NETLIST ${omber_cases}/pininfo_twice.sp MESSAGE ".PININFO lists A twice")

# rip-up round limit of the template
generator_case(max_rounds_at_limit NETLIST ${PROJECT_SOURCE_DIR}/cells/inv.sp ARGS --max-rounds 50)
generator_case(max_rounds_over_limit NETLIST ${PROJECT_SOURCE_DIR}/cells/inv.sp ARGS --max-rounds 51
  MESSAGE "--max-rounds 51 is above the template's limit of 50")

# inverter views and repeatability
add_test(NAME inverter_views
  COMMAND ${CMAKE_COMMAND}
    -DGENERATOR=$<TARGET_FILE:omber-gen>
    -DTEMPLATE=${omber_template}
    -DNETLIST=${PROJECT_SOURCE_DIR}/cells/inv.sp
    -DOUT=${CMAKE_CURRENT_BINARY_DIR}/out/inverter_views
    -P ${CMAKE_CURRENT_SOURCE_DIR}/inverter_views.cmake)
set_tests_properties(inverter_views PROPERTIES LABELS generator TIMEOUT 30)

# larger router cases: every net routed, no open
generator_case(nand2_routes NETLIST ${omber_cases}/nand2.sp)
generator_case(tg_latch_routes NETLIST ${omber_cases}/tg_latch.sp)
generator_case(cfglatch_routes NETLIST ${PROJECT_SOURCE_DIR}/cells/cfglatch.sp)
generator_case(inv_drive_2_routes NETLIST ${PROJECT_SOURCE_DIR}/cells/inv.sp DRIVE 2)
