# Figures of a finished flow run, read from its own reports and logs

package require json

namespace eval flow_reports {
    variable place [file join ihp-sg13g2 drynx_ctrl base]
    variable corners {slow fast}
    # The corner report prints four decimals, the metrics full precision.
    variable tolerance 0.0005

    proc found {work kind name} {
        variable place
        set file [file join $work $kind $place $name]
        if {![file isfile $file]} { error "the flow wrote no $file" }
        return $file
    }

    proc text {file} {
        set stream [open $file r]
        set content [read $stream]
        close $stream
        return $content
    }

    proc number {value what} {
        if {![string is double -strict $value]} { error "$what is not a number: '$value'" }
        return $value
    }

    proc count {value what} {
        if {![string is entier -strict $value] || $value < 0} { error "$what is not a count: '$value'" }
        return $value
    }

    # worst setup (max) and hold (min) slack of each corner, as {corner {max S min S}}
    proc corner_slacks {file} {
        variable corners
        set paths {}
        set section {}
        set ended 0
        set number {-?[0-9]+\.[0-9]+}
        foreach line [split [text $file] \n] {
            if {$ended} {
                if {[string trim $line] ne ""} { error "$file: text after its end marker: '$line'" }
                continue
            }
            if {[regexp {^## corner (\S+) (max|min)$} $line -> corner side]} {
                set section [list $corner $side]
                if {[dict exists $paths $section]} { error "$file: corner $corner $side appears twice" }
                dict set paths $section {}
                continue
            }
            if {$line eq "## end"} {
                set ended 1
                continue
            }
            if {[string match "##*" $line]} { error "$file: unknown marker '$line'" }
            if {[regexp {^Corner: (\S+)$} $line -> named] && $named ne [lindex $section 0]} {
                error "$file: a path of corner $named under the marker of [lindex $section 0]"
            }
            if {[regexp {^Path Type: (\S+)$} $line -> named] && $named ne [lindex $section 1]} {
                error "$file: a $named path under a [lindex $section 1] marker"
            }
            if {[string first slack $line] < 0} continue

            if {![regexp "^\\s*($number)\\s+slack \\((MET|VIOLATED)\\)\\s*\$" $line -> value verdict]} {
                error "$file: unparsed slack line '$line'"
            }
            if {![llength $section]} { error "$file: slack before any corner marker" }
            if {($verdict eq "MET" && $value < 0) || ($verdict eq "VIOLATED" && $value > 0)} {
                error "$file: slack $value marked $verdict"
            }
            dict lappend paths $section $value
        }
        if {!$ended} { error "$file: no end marker, the report is cut short" }

        set worst {}
        foreach corner $corners {
            foreach side {max min} {
                if {![dict exists $paths [list $corner $side]]} {
                    error "$file: no section for corner $corner $side"
                }
                set values [dict get $paths [list $corner $side]]
                if {![llength $values]} { error "$file: corner $corner $side has no timed path" }
                dict set worst $corner $side [tcl::mathfunc::min {*}$values]
            }
        }
        return $worst
    }

    proc metrics {file} {
        if {[catch {json::json2dict [text $file]} parsed]} { error "$file: not JSON: $parsed" }
        if {[catch {dict size $parsed}]} { error "$file: not a JSON object" }
        return $parsed
    }

    proc metric {values key file} {
        if {![dict exists $values $key]} { error "$file: no metric $key" }
        return [dict get $values $key]
    }

    # elapsed, user and system seconds, as /usr/bin/time -f "%e %U %S" writes them
    proc times {file} {
        set fields [regexp -all -inline {\S+} [text $file]]
        if {[llength $fields] != 3} { error "$file: expected three times, found '[join $fields]'" }
        foreach field $fields { number $field "$file: a time" }
        lassign $fields wall user system
        return [list wall_s $wall cpu_s [format %.2f [expr {$user + $system}]]]
    }

    # the bench's figures in print order
    proc figures {work} {
        variable corners
        variable tolerance

        set file [found $work reports 6_corners.rpt]
        set slacks [corner_slacks $file]

        set final_file [found $work logs 6_report.json]
        set final [metrics $final_file]
        set route_file [found $work logs 5_2_route.json]
        set route [metrics $route_file]

        # both corners' worst must be the flow's own worst, or a section was misread
        foreach side {max min} key {finish__timing__setup__ws finish__timing__hold__ws} {
            set flow [number [metric $final $key $final_file] $key]
            set ours [tcl::mathfunc::min {*}[lmap corner $corners { dict get $slacks $corner $side }]]
            if {abs($flow - $ours) > $tolerance} {
                error "$file: worst $side slack $ours differs from the flow's $key $flow"
            }
        }

        set result {}
        foreach corner $corners {
            dict set result setup_slack_${corner}_ns [dict get $slacks $corner max]
            dict set result hold_slack_${corner}_ns [dict get $slacks $corner min]
        }
        dict set result route_violations \
            [count [metric $route detailedroute__route__drc_errors $route_file] "route violations"]
        dict set result antenna_violations \
            [count [metric $route detailedroute__antenna__violating__nets $route_file] "antenna violations"]
        dict set result core_area_um2 \
            [number [metric $final finish__design__core__area $final_file] "core area"]
        dict set result cell_area_um2 \
            [number [metric $final finish__design__instance__area $final_file] "cell area"]
        return $result
    }
}

# as a command: the figures of the flow run in the folder given
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh flow/reports.tcl WORK_HOME"
        exit 2
    }
    if {[catch {flow_reports::figures [lindex $argv 0]} figures]} {
        puts stderr "flow: $figures"
        exit 1
    }
    dict for {name value} $figures { puts "$name = $value" }
}
