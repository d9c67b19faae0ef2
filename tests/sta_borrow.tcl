# Cases of tile/borrow.tcl, run from the project root with openroad -exit -no_init

source tile/borrow.tcl

set failures 0
set cases tests/cases/sta

proc fail {name message} {
    puts "sta borrow case $name: $message"
    incr ::failures
}

proc read_case {file} {
    set stream [open $file r]
    set text [read $stream]
    close $stream
    return $text
}

proc expect_margin {name file margin limit taken slack} {
    if {[catch {borrow_margin [read_case $::cases/$file]} figures]} {
        fail $name "failed with '$figures'"
        return
    }
    foreach value [list $margin $limit $taken $slack] got $figures what {margin limit borrow slack} {
        if {abs($got - $value) > 1e-9} {
            fail $name "$what is $got, wanted $value"
            return
        }
    }
    puts "sta borrow case $name: margin $margin as it must"
}

proc expect_error {name text message} {
    if {![catch {borrow_margin $text} figures]} {
        fail $name "gave $figures, but must fail"
    } elseif {[string first $message $figures] < 0} {
        fail $name "failed with '$figures', without '$message'"
    } else {
        puts "sta borrow case $name: fails as it must ($message)"
    }
}

proc expect_equal {name got wanted} {
    if {$got ne $wanted} {
        fail $name "gave '$got', wanted '$wanted'"
    } else {
        puts "sta borrow case $name: '$wanted' as it must"
    }
}

# reports that OpenSTA wrote for the tile
expect_margin borrowing report_borrowing.txt 8.042806 9.665218 1.622412 0.000000
expect_margin before_open report_before_open.txt 10.042806 9.665218 0.000000 0.377588
expect_margin user_limit report_user_limit.txt -0.622412 1.000000 1.000000 -0.622412
expect_margin uncertainty report_uncertainty.txt 8.044807 9.767219 1.722412 0.000000

# reports that cannot be read
expect_error no_actual_borrow [read_case $cases/report_no_actual_borrow.txt] "0 lines of actual time borrow"
expect_error garbled_max_borrow [read_case $cases/report_garbled_max_borrow.txt] "max time borrow '9.66x218' is not a number"
expect_error two_paths [read_case $cases/report_two_paths.txt] "2 paths in the report"
expect_error two_slacks [read_case $cases/report_two_slacks.txt] "2 lines of slack"
expect_error no_path [read_case $cases/report_no_path.txt] "0 paths in the report"
expect_error empty "" "0 paths in the report"

# least margin, unequal values in both orders, and the first of equal ones
expect_equal least_in_order [least_margin {{a/D rise 0.5} {b/D fall 0.7}}] {a/D rise 0.5}
expect_equal least_reversed [least_margin {{b/D fall 0.7} {a/D rise 0.5}}] {a/D rise 0.5}
expect_equal least_negative [least_margin {{a/D rise 0.0} {b/D fall -0.001}}] {b/D fall -0.001}
expect_equal least_tie [least_margin {{a/D rise 0.5} {b/D fall 0.5}}] {a/D rise 0.5}
if {![catch {least_margin {}}]} {
    fail least_none "gave a margin of no paths"
}

# limits, at zero and just past it
expect_equal limits_met [timing_problems 0 0 0] {}
expect_equal margin_past [timing_problems 0 0 -0.000001] {{negative borrowing margin}}
expect_equal setup_past [timing_problems -0.000001 0 0] {{negative slack}}
expect_equal hold_past [timing_problems 0 -0.000001 0] {{negative slack}}
expect_equal both_past [timing_problems -0.5 0 -0.5] {{negative slack} {negative borrowing margin}}

if {$failures > 0} {
    puts "sta borrow cases: $failures failed"
    exit 1
}
