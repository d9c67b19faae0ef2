# Time-borrowing margin of latch paths, read from report_checks text

# one figure that the report must give exactly once
proc report_figure {text pattern what} {
    set found [regexp -all -line -inline -- $pattern $text]
    set count [expr {[llength $found] / 2}]
    if {$count != 1} {
        error "$count lines of $what in the report, expected one"
    }
    set value [lindex $found 1]
    if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $value]} {
        error "$what '$value' is not a number"
    }
    return $value
}

# The margin is the time a latch path has left before its borrowing limit: the
# max time borrow less the actual borrow, plus the slack. A path that borrows
# has zero slack, so the margin is the unused borrow. A path that arrives before
# the latch opens borrows nothing, and its slack adds to the whole max borrow.
# Returns the margin, the max borrow, the borrow and the slack.
proc borrow_margin {text} {
    set paths [regexp -all -line -- {^Startpoint: } $text]
    if {$paths != 1} {
        error "$paths paths in the report, expected one"
    }
    set slack [report_figure $text {^[ \t]*(\S+)[ \t]+slack \((?:MET|VIOLATED)\)[ \t]*$} "slack"]
    set limit [report_figure $text {^(?:user )?max time borrow[ \t]+(\S+)[ \t]*$} "max time borrow"]
    set taken [report_figure $text {^actual time borrow[ \t]+(\S+)[ \t]*$} "actual time borrow"]
    return [list [expr {$limit - $taken + $slack}] $limit $taken $slack]
}

# least of a list of entries that end in their margin; the first of equal ones
proc least_margin {margins} {
    if {[llength $margins] == 0} {
        error "no latch path margins"
    }
    set least [lindex $margins 0]
    foreach entry [lrange $margins 1 end] {
        if {[lindex $entry end] < [lindex $least end]} {
            set least $entry
        }
    }
    return $least
}

# what fails the tile's timing, as a list of reasons
proc timing_problems {setup hold margin} {
    set problems {}
    if {$setup < 0 || $hold < 0} {
        lappend problems "negative slack"
    }
    if {$margin < 0} {
        lappend problems "negative borrowing margin"
    }
    return $problems
}
