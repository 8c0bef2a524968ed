# drynx_ctrl through the stock ihp-sg13g2 flow, and the figures of its routed design

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow reports.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc tail {file lines} {
    if {![file isfile $file]} { return "" }
    set stream [open $file r]
    set content [split [string trimright [read $stream] \n] \n]
    close $stream
    return [join [lrange $content end-[expr {$lines - 1}] end] \n]
}

# tools and folders
if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not name the stock flow"
}
foreach tool {make nice yosys openroad klayout /usr/bin/time} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on PATH" }
}

set cores 2
if {[info exists env(DRYNX_FLOW_CORES)]} { set cores $env(DRYNX_FLOW_CORES) }
if {![string is integer -strict $cores] || $cores < 1} { fail "DRYNX_FLOW_CORES is not a core count: '$cores'" }

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
} else {
    set work [file join $root build flow]
}
file delete -force $work
file mkdir $work

# Yosys's abc hangs under a long TMPDIR when no terminal is set, so it gets /tmp.
set env(TMPDIR) /tmp

# the flow, always from synthesis
set log [file join $work flow.log]
# the loop bench's chain of runs is sign-off's longest path, so the flow yields the cores to it
set command [list nice -n 10 /usr/bin/time -o [file join $work time.txt] -f "%e %U %S" \
    make -C $work -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=$cores finish]
if {[catch {exec {*}$command >& $log} message]} {
    puts stderr [tail $log 40]
    fail "the flow stopped ($message); its log is $log"
}

# figures
if {[catch {
    set figures [flow_reports::figures $work]
    dict for {name value} [flow_reports::times [file join $work time.txt]] { dict set figures $name $value }
} message]} {
    fail $message
}
dict for {name value} $figures { puts "$name = $value" }
