# omber-gen runs on good and bad netlists

set(omber_template "${PROJECT_SOURCE_DIR}/template/omber12t.tmpl")
set(omber_cases "${CMAKE_CURRENT_SOURCE_DIR}/cases")

# generator_case(NAME NETLIST file [DRIVE n] [MESSAGE regex] [OPENS] [ARGS ...] [KNOWN_MISS] [TEMPLATE file]
#                [TEMPLATE_SET "key value"] [TEMPLATE_DROP key] [TEMPLATE_ADD "key value"] [NEST depth]
#                [PREPARE file:path|folder:path ...])
# A case with MESSAGE must fail with exit 1 and that message and leave the output folder as it was.
# A case with OPENS must write the three views and exit 3, naming the open nets of its route report.
# A case with neither must write the three views with every net routed.
# TEMPLATE_SET and TEMPLATE_DROP run on a copy of the template with that line changed or dropped,
# TEMPLATE_ADD on a copy with that line added at the end, NEST puts that many parentheses at @OPEN@
# and @CLOSE@ of the netlist, PREPARE puts files and folders in the output folder first, and @OUT@
# in ARGS is the output folder.
function(generator_case name)
  cmake_parse_arguments(PARSE_ARGV 1 case "KNOWN_MISS;OPENS"
    "NETLIST;DRIVE;MESSAGE;TEMPLATE;TEMPLATE_SET;TEMPLATE_DROP;TEMPLATE_ADD;NEST" "ARGS;PREPARE")
  if(NOT DEFINED case_DRIVE)
    set(case_DRIVE 1)
  endif()
  if(NOT DEFINED case_TEMPLATE)
    set(case_TEMPLATE ${omber_template})
  endif()
  string(JOIN " " extra ${case_ARGS})
  string(JOIN " " prepare ${case_PREPARE})
  add_test(NAME ${name}
    COMMAND ${CMAKE_COMMAND}
      -DGENERATOR=$<TARGET_FILE:omber-gen>
      -DTEMPLATE=${case_TEMPLATE}
      -DNETLIST=${case_NETLIST}
      -DDRIVE=${case_DRIVE}
      -DOUT=${CMAKE_CURRENT_BINARY_DIR}/out/${name}
      -DMESSAGE=${case_MESSAGE}
      -DEXTRA=${extra}
      -DTEMPLATE_SET=${case_TEMPLATE_SET}
      -DTEMPLATE_DROP=${case_TEMPLATE_DROP}
      -DTEMPLATE_ADD=${case_TEMPLATE_ADD}
      -DOPENS=${case_OPENS}
      -DNEST=${case_NEST}
      -DPREPARE=${prepare}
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
generator_case(l_odd_step NETLIST ${omber_cases}/l_odd_step.sp
  MESSAGE "l_odd_step.sp:3: L of XMN0 \\(0.155 um\\) must be a multiple of 10 nm")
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

# nesting depth of expressions, with the netlist made by the test
generator_case(nesting_at_limit NETLIST ${omber_cases}/nested_w.sp NEST 64)
generator_case(nesting_over_limit NETLIST ${omber_cases}/nested_w.sp NEST 65
  MESSAGE "\\.sp:3: cannot evaluate '\\(+\\.\\.\\.': nested more than 64 levels deep")
generator_case(nesting_100000 NETLIST ${omber_cases}/nested_w.sp NEST 100000
  MESSAGE "\\.sp:3: cannot evaluate '\\(+\\.\\.\\.': nested more than 64 levels deep")

# W and L maxima of the template and values that are not finite
generator_case(w_at_max NETLIST ${omber_cases}/w_at_max.sp MESSAGE "XMN0 needs 94 fingers.*${too_wide}")
generator_case(w_over_max NETLIST ${omber_cases}/w_over_max.sp
  MESSAGE "w_over_max.sp:3: W of XMN0 \\(100.005 um\\) is above the maximum of 100 um \\(device.max_w\\)")
generator_case(w_huge NETLIST ${omber_cases}/w_huge.sp
  MESSAGE "w_huge.sp:3: W of XMN0 \\(1e\\+300 um\\) is above the maximum of 100 um")
generator_case(w_infinite NETLIST ${omber_cases}/w_infinite.sp
  MESSAGE "w_infinite.sp:3: w of XMN0 is not a finite number \\(inf\\)")
generator_case(l_at_max NETLIST ${omber_cases}/l_at_max.sp)
generator_case(l_over_max NETLIST ${omber_cases}/l_over_max.sp
  MESSAGE "l_over_max.sp:3: L of XMN0 \\(1.005 um\\) is above the maximum of 1 um \\(device.max_l\\)")
generator_case(l_huge NETLIST ${omber_cases}/l_huge.sp
  MESSAGE "l_huge.sp:3: L of XMN0 \\(1000 um\\) is above the maximum of 1 um")
generator_case(param_nan NETLIST ${omber_cases}/param_nan.sp
  MESSAGE "param_nan.sp:3: .param wn is not a finite number \\(-?nan\\)")
generator_case(param_infinite NETLIST ${omber_cases}/param_infinite.sp
  MESSAGE "param_infinite.sp:3: .param wn is not a finite number \\(inf\\)")
generator_case(netlist_is_folder NETLIST ${omber_cases} MESSAGE "netlist .*/cases is a folder, not a file")

# command-line values
set(inverter ${PROJECT_SOURCE_DIR}/cells/inv.sp)
generator_case(drive_zero NETLIST ${inverter} DRIVE 0 MESSAGE "--drive must be positive, not 0")
generator_case(drive_negative NETLIST ${inverter} DRIVE -1 MESSAGE "--drive must be positive, not -1")
generator_case(drive_nan NETLIST ${inverter} DRIVE nan MESSAGE "--drive nan is not a finite number")
generator_case(drive_infinite NETLIST ${inverter} DRIVE inf MESSAGE "--drive inf is not a finite number")
generator_case(drive_garbled NETLIST ${inverter} DRIVE 1x MESSAGE "--drive '1x' is not a number")
generator_case(drive_without_name NETLIST ${omber_cases}/w_at_bin.sp DRIVE 1e300
  MESSAGE "w_at_bin.sp: drive 1e\\+300 does not give a plain cell name")
generator_case(repeat_at_max NETLIST ${inverter} ARGS --repeat 1000)
generator_case(repeat_over_max NETLIST ${inverter} ARGS --repeat 1001
  MESSAGE "--repeat 1001 is above the maximum of 1000")
generator_case(repeat_zero NETLIST ${inverter} ARGS --repeat 0 MESSAGE "--repeat 0 is below the minimum of 1")
generator_case(max_rounds_zero NETLIST ${inverter} ARGS --max-rounds 0)
generator_case(max_rounds_negative NETLIST ${inverter} ARGS --max-rounds -1
  MESSAGE "--max-rounds -1 is below the minimum of 0")
generator_case(max_rounds_huge NETLIST ${inverter} ARGS --max-rounds 1e12
  MESSAGE "--max-rounds 1e\\+12 is above the maximum of 1000")
generator_case(max_rounds_fraction NETLIST ${inverter} ARGS --max-rounds 2.5
  MESSAGE "--max-rounds 2.5 is not a whole number")

# output folders in the way: a failed write removes what it wrote and made
generator_case(out_gen_is_file NETLIST ${inverter} PREPARE file:gen
  MESSAGE "cannot write .*/gen/omber12t__inv_1.route: .*/gen is not a folder")
generator_case(out_route_is_folder NETLIST ${inverter} PREPARE folder:gen/omber12t__inv_1.route/kept
  MESSAGE "cannot write .*/gen/omber12t__inv_1.route: cannot rename .*/gen/omber12t__inv_1.route.tmp")
generator_case(out_is_file NETLIST ${inverter} PREPARE file:plain ARGS --out @OUT@/plain
  MESSAGE "cannot write .*/plain/mag/omber12t__inv_1.mag: .*/plain is not a folder")

# template values, each on a copy of the template with one line changed
set(positive_keys
  cell.height site.width met1.pitch li1.pitch met2.pitch rail.met1.width rail.li1.width gate.pitch
  device.max_w device.max_l diff.width diff.space nwell.space_ndiff nwell.width nwell.space poly.width
  poly.space poly.space_diff licon.size licon.space licon.space_gate licon.poly_space_diff li1.width
  li1.space li1.area mcon.size mcon.space met1.width met1.space met1.area hvtp.width hvtp.space lvtn.width
  lvtn.space vt.space vt.space_sd lvt.space_hvtp)
set(length_keys
  met1.offset li1.offset met2.offset signal.ymin signal.ymax ndiff.ymin ndiff.ymax pdiff.ymin pdiff.ymax
  gate.long_l diff.edge nwell.ymin nwell.top_ext nwell.side_ext tap.half vt.edge nwell.enc_pdiff
  nwell.enc_ntap poly.ext_diff poly.endcap licon.enc_diff licon.enc_diff_end licon.enc_poly
  licon.enc_poly_end npc.enc_licon li1.enc_licon_end met1.enc_mcon met1.enc_mcon_end vt.enclose vt.merge)
foreach(key IN LISTS positive_keys)
  string(REPLACE "." "\\." pattern "${key}")
  generator_case(template_${key}_zero NETLIST ${inverter} TEMPLATE_SET "${key} 0"
    MESSAGE "\\.tmpl:[0-9]+: ${pattern} must be positive, not 0")
  generator_case(template_${key}_negative NETLIST ${inverter} TEMPLATE_SET "${key} -0.005"
    MESSAGE "\\.tmpl:[0-9]+: ${pattern} must be positive, not -0\\.005")
endforeach()
foreach(key IN LISTS length_keys)
  string(REPLACE "." "\\." pattern "${key}")
  generator_case(template_${key}_negative NETLIST ${inverter} TEMPLATE_SET "${key} -0.005"
    MESSAGE "\\.tmpl:[0-9]+: ${pattern} must not be negative, not -0\\.005")
endforeach()

# template counts, missing and garbled values
generator_case(template_route_rounds_at_max NETLIST ${inverter} TEMPLATE_SET "route.rounds 1000")
generator_case(template_route_rounds_over_max NETLIST ${inverter} TEMPLATE_SET "route.rounds 1001"
  MESSAGE "\\.tmpl:[0-9]+: route\\.rounds 1001 is above the maximum of 1000")
generator_case(template_route_rounds_huge NETLIST ${inverter} TEMPLATE_SET "route.rounds 1e12"
  MESSAGE "\\.tmpl:[0-9]+: route\\.rounds 1e\\+12 is above the maximum of 1000")
generator_case(template_route_rounds_zero NETLIST ${inverter} TEMPLATE_SET "route.rounds 0")
generator_case(template_route_rounds_negative NETLIST ${inverter} TEMPLATE_SET "route.rounds -1"
  MESSAGE "\\.tmpl:[0-9]+: route\\.rounds -1 is below the minimum of 0")
generator_case(template_fold_max_zero NETLIST ${inverter} TEMPLATE_SET "fold.max 0"
  MESSAGE "\\.tmpl:[0-9]+: fold\\.max 0 is below the minimum of 1")
generator_case(template_fold_max_negative NETLIST ${inverter} TEMPLATE_SET "fold.max -1"
  MESSAGE "\\.tmpl:[0-9]+: fold\\.max -1 is below the minimum of 1")
generator_case(template_fold_max_fraction NETLIST ${inverter} TEMPLATE_SET "fold.max 4.5"
  MESSAGE "\\.tmpl:[0-9]+: fold\\.max 4\\.5 is not a whole number")
generator_case(template_fold_max_at_max NETLIST ${inverter} TEMPLATE_SET "fold.max 64")
generator_case(template_fold_max_over_max NETLIST ${inverter} TEMPLATE_SET "fold.max 65"
  MESSAGE "\\.tmpl:[0-9]+: fold\\.max 65 is above the maximum of 64")
generator_case(template_met1_budget_zero NETLIST ${inverter} TEMPLATE_SET "met1.budget 0"
  MESSAGE "\\.tmpl:[0-9]+: met1\\.budget 0 is below the minimum of 1")
generator_case(template_met1_budget_negative NETLIST ${inverter} TEMPLATE_SET "met1.budget -1"
  MESSAGE "\\.tmpl:[0-9]+: met1\\.budget -1 is below the minimum of 1")
generator_case(template_met1_budget_at_max NETLIST ${inverter} TEMPLATE_SET "met1.budget 100")
generator_case(template_met1_budget_over_max NETLIST ${inverter} TEMPLATE_SET "met1.budget 101"
  MESSAGE "\\.tmpl:[0-9]+: met1\\.budget 101 is above the maximum of 100")
generator_case(template_key_missing NETLIST ${inverter} TEMPLATE_DROP gate.pitch
  MESSAGE "\\.tmpl: gate\\.pitch is missing")
generator_case(template_value_missing NETLIST ${inverter} TEMPLATE_SET "gate.pitch"
  MESSAGE "\\.tmpl:[0-9]+: the value of gate\\.pitch is missing")
generator_case(template_number_missing NETLIST ${inverter} TEMPLATE_SET "gate.pitch template"
  MESSAGE "\\.tmpl:[0-9]+: the number of gate\\.pitch is missing, found 'template'")
generator_case(template_number_garbled NETLIST ${inverter} TEMPLATE_SET "gate.pitch 0.4x6"
  MESSAGE "\\.tmpl:[0-9]+: gate\\.pitch value '0\\.4x6' is not a number")
generator_case(template_number_nan NETLIST ${inverter} TEMPLATE_SET "met1.pitch nan"
  MESSAGE "\\.tmpl:[0-9]+: met1\\.pitch value nan is not a finite number")
generator_case(template_number_infinite NETLIST ${inverter} TEMPLATE_SET "met1.pitch inf"
  MESSAGE "\\.tmpl:[0-9]+: met1\\.pitch value inf is not a finite number")
generator_case(template_off_grid NETLIST ${inverter} TEMPLATE_SET "gate.pitch 0.463"
  MESSAGE "\\.tmpl:[0-9]+: gate\\.pitch 0\\.463 is not on the 5 nm grid")
generator_case(template_beyond_units NETLIST ${inverter} TEMPLATE_SET "cell.height 1e9"
  MESSAGE "\\.tmpl:[0-9]+: cell\\.height 1e9 um is beyond the 2147483647 units that Magic can hold")
generator_case(template_empty_n_row NETLIST ${inverter} TEMPLATE_SET "ndiff.ymax 0.41"
  MESSAGE "\\.tmpl:[0-9]+: ndiff\\.ymax \\(0\\.41\\) must be above ndiff\\.ymin \\(0\\.41\\)")
generator_case(template_reversed_p_row NETLIST ${inverter} TEMPLATE_SET "pdiff.ymin 3.69"
  MESSAGE "\\.tmpl:[0-9]+: pdiff\\.ymax \\(3\\.68\\) must be above pdiff\\.ymin \\(3\\.69\\)")
generator_case(template_reversed_signal NETLIST ${inverter} TEMPLATE_SET "signal.ymin 3.575"
  MESSAGE "\\.tmpl:[0-9]+: signal\\.ymax \\(3\\.57\\) must be at or above signal\\.ymin \\(3\\.575\\)")
generator_case(template_site_name NETLIST ${inverter} TEMPLATE_SET "site.name unit-12t"
  MESSAGE "\\.tmpl:[0-9]+: site\\.name 'unit-12t' is not a plain name")
generator_case(template_default_flavour NETLIST ${inverter} TEMPLATE_SET "vt.default_p nfet_01v8"
  MESSAGE "\\.tmpl:[0-9]+: vt\\.default_p nfet_01v8 does not name a model of polarity p in the template")
generator_case(template_is_folder NETLIST ${inverter} TEMPLATE ${PROJECT_SOURCE_DIR}/template
  MESSAGE "template .*/template is a folder, not a file")

# names that become file names
generator_case(subckt_name_path NETLIST ${omber_cases}/subckt_name_path.sp
  MESSAGE "subckt_name_path.sp:2: subckt name '\\.\\./\\.\\./evil' may hold only ASCII letters, digits and underscores")
generator_case(subckt_name_bracket NETLIST ${omber_cases}/subckt_name_bracket.sp
  MESSAGE "subckt_name_bracket.sp:2: subckt name 'inv\\[1\\]' may hold only ASCII letters, digits and underscores")
generator_case(subckt_name_non_ascii NETLIST ${omber_cases}/subckt_name_non_ascii.sp
  MESSAGE "subckt_name_non_ascii.sp:2: subckt name 'inv.+' may hold only ASCII letters, digits and underscores")
generator_case(subckt_name_at_limit NETLIST ${omber_cases}/subckt_name_at_limit.sp)
generator_case(subckt_name_too_long NETLIST ${omber_cases}/subckt_name_too_long.sp
  MESSAGE "cell name omber12t__a+\\.\\.\\. \\(246 bytes\\) gives file names of 256 bytes, over the 255 that a file name can hold")
generator_case(device_name_non_ascii NETLIST ${omber_cases}/device_name_non_ascii.sp
  MESSAGE "device_name_non_ascii.sp:3: device name 'XMN.+' may hold only ASCII letters, digits, underscores and brackets")

# declared directions against the devices
generator_case(pininfo_swapped NETLIST ${omber_cases}/pininfo_swapped.sp
  MESSAGE "pininfo_swapped.sp:3: .PININFO declares A an output, but A reaches only gates")
generator_case(pininfo_driven_input NETLIST ${omber_cases}/pininfo_driven_input.sp
  MESSAGE "pininfo_driven_input.sp:3: .PININFO declares Y an input, but XMN0 drives it from VGND")
generator_case(pininfo_gate_bidirectional NETLIST ${omber_cases}/pininfo_gate_bidirectional.sp
  MESSAGE "pininfo_gate_bidirectional.sp:3: .PININFO declares A bidirectional, but A reaches only gates")
generator_case(pininfo_supply_input NETLIST ${omber_cases}/pininfo_supply_input.sp
  MESSAGE "pininfo_supply_input.sp:3: .PININFO declares the supply VPWR an input, not B")

# device parameters given twice
generator_case(w_twice NETLIST ${omber_cases}/w_twice.sp MESSAGE "w_twice.sp:3: w of XMN0 is given twice")

# drives read as decimal numbers on the 5 nm grid
generator_case(drive_hexadecimal NETLIST ${inverter} DRIVE 0x2 MESSAGE "--drive '0x2' is not a decimal number")
generator_case(drive_hexadecimal_float NETLIST ${inverter} DRIVE 0x1p1
  MESSAGE "--drive '0x1p1' is not a decimal number")
generator_case(drive_off_grid NETLIST ${inverter} DRIVE 1.001
  MESSAGE "inv.sp:4: W of XMN0 \\(0.65065 um at drive 1.001\\) is not on the 5 nm grid")
generator_case(drive_on_grid NETLIST ${inverter} DRIVE 1.2)

# template keys
generator_case(template_unknown_key NETLIST ${inverter} TEMPLATE_ADD "met1.pitchh 0.34"
  MESSAGE "\\.tmpl:[0-9]+: met1\\.pitchh is not a key of the template")

# unreadable netlists
generator_case(netlist_nul NETLIST ${omber_cases}/netlist_nul.sp MESSAGE "netlist_nul.sp:3: NUL byte in the netlist")
generator_case(netlist_ff NETLIST ${omber_cases}/netlist_ff.sp
  MESSAGE "netlist_ff.sp:3: byte 0xff is not UTF-8 text")
generator_case(netlist_endless NETLIST /dev/zero MESSAGE "netlist /dev/zero is longer than 1048576 bytes")
generator_case(param_without_name NETLIST ${omber_cases}/param_without_name.sp
  MESSAGE "param_without_name.sp:3: .param assignment '=3' has no name before '='")

# failed writes keep the earlier views
generator_case(rename_fails_keeps_views NETLIST ${inverter}
  PREPARE file:mag/omber12t__inv_1.mag file:schematic/omber12t__inv_1.spice folder:gen/omber12t__inv_1.route/x
  MESSAGE "cannot write .*/gen/omber12t__inv_1\\.route: cannot rename")
generator_case(staging_file_kept NETLIST ${inverter} PREPARE file:mag/omber12t__inv_1.mag.tmp
  MESSAGE "cannot write .*/mag/omber12t__inv_1\\.mag: .*/mag/omber12t__inv_1\\.mag\\.tmp is in the way")
generator_case(backup_file_kept NETLIST ${inverter}
  PREPARE file:schematic/omber12t__inv_1.spice file:schematic/omber12t__inv_1.spice.old
  MESSAGE "cannot write .*/schematic/omber12t__inv_1\\.spice: .*/schematic/omber12t__inv_1\\.spice\\.old is in the way")

# open nets: every view written, exit 3
generator_case(opens_exit_status NETLIST ${PROJECT_SOURCE_DIR}/cells/cfglatch.sp ARGS --max-rounds 0 OPENS
  MESSAGE "omber12t__cfglatch_1 is drawn with")
generator_case(opens_exit_status_repeat NETLIST ${PROJECT_SOURCE_DIR}/cells/cfglatch.sp ARGS --max-rounds 0 --repeat 2
  OPENS)

# usage
add_test(NAME generator_help
  COMMAND ${CMAKE_COMMAND} -DGENERATOR=$<TARGET_FILE:omber-gen> -DHELP=1
    "-DMESSAGE=^usage: omber-gen .*--drive N +.*default 1.*--out DIR +.*default build.*--max-rounds N +.*route\\.rounds.*exit status.*0 .*1 .*2 .*3 [^\n]*open nets"
    -P ${CMAKE_CURRENT_SOURCE_DIR}/run_generator.cmake)
set_tests_properties(generator_help PROPERTIES LABELS generator TIMEOUT 30)
