package require Tcl 8.6
package require sha256
package require json
package require json::write

namespace eval yards {
    variable version 0.1
    variable home [file normalize [file join [file dirname [info script]] .. ..]]
    variable state
    array set state {}
    set state(build) build
    set state(jobs) 0
    set state(style) c
    set state(tolerance) 10

    namespace export load_kit extract characterize write_lvf compare_shipped defect_screen report_findings
}

# small helpers shared by every step
proc yards::fail {message} {
    return -code error -errorcode {YARDS} "yards: $message"
}

proc yards::log {message} {
    puts stdout "yards: $message"
    flush stdout
}

# A lone -help prints the calling command's options and returns an empty result from it, so an
# interactive tclsh, which echoes a result, and a script both show the text once.
proc yards::options {spec arguments} {
    if {$arguments eq "-help"} {
        set namespace [uplevel 1 {namespace current}]
        set command [string trimright $namespace :]::[namespace tail [lindex [info level -1] 0]]
        puts stdout [yards::help::text $command $spec]
        flush stdout
        return -level 2 ""
    }
    set result $spec
    if {[llength $arguments] % 2} {
        yards::fail "option without a value in '$arguments'"
    }
    foreach {key value} $arguments {
        if {![dict exists $spec $key]} {
            yards::fail "unknown option $key (known: [join [dict keys $spec] {, }])"
        }
        dict set result $key $value
    }
    return $result
}

# a relative build folder lies under the project's root, wherever the session runs
proc yards::build_dir {args} {
    variable state
    return [file join [yards::home] $state(build) {*}$args]
}

proc yards::read_file {path} {
    if {![file readable $path]} {
        yards::fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc yards::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary $path.part
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

proc yards::core_count {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

proc yards::jobs {requested} {
    if {$requested eq "" || $requested == 0} {
        return [yards::core_count]
    }
    if {![string is integer -strict $requested] || $requested < 1} {
        yards::fail "-jobs must be a positive count, not '$requested'"
    }
    return $requested
}

# PATH as seen from FOLDER
proc yards::relative_path {path folder} {
    set to [file split [file normalize $path]]
    set from [file split [file normalize $folder]]
    set common 0
    while {$common < min([llength $to], [llength $from]) && [lindex $to $common] eq [lindex $from $common]} {
        incr common
    }
    set parts [concat [lrepeat [expr {[llength $from] - $common}] ..] [lrange $to $common end]]
    if {[llength $parts] == 0} {
        return .
    }
    return [file join {*}$parts]
}

proc yards::home {} {
    variable home
    return $home
}

foreach part {help liberty kit netlist extract plain arcs decks runner grid pins characterize montecarlo sigma lvf merge study shipped compare paths disable release readback defect screen findings} {
    source [file join [file dirname [info script]] $part.tcl]
}
unset -nocomplain part path

package provide yards $yards::version
