package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

set cases [file join [file dirname [file normalize [info script]]] cases models]
set lib [file normalize [file join [file dirname [file normalize [info script]]] .. lib]]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] yards-runner-[pid]]
file delete -force $tmp
file copy $cases $tmp
set ::yards::state(build) [file join $tmp build]
yards::load_kit

test runner-1 {a model section's files include its nested includes and not another section's} -body {
    lmap path [yards::runner::model_files [file join $tmp top.lib.spice] tt] {file tail $path}
} -result {top.lib.spice parameters.spice deeper.spice}

test runner-2 {an edit that keeps the file size changes the model hash} -body {
    set files [yards::runner::model_files [file join $tmp top.lib.spice] tt]
    set before [yards::runner::content_hash $files]
    set path [file join $tmp nested parameters.spice]
    set text [yards::read_file $path]
    yards::write_file $path [string map {0.0041 0.0042} $text]
    set after [yards::runner::content_hash $files]
    list [expr {[string length $text] == [file size $path]}] [expr {$before ne $after}]
} -result {1 1}

test runner-3 {an edit two includes deep changes the model hash} -body {
    set files [yards::runner::model_files [file join $tmp top.lib.spice] tt]
    set before [yards::runner::content_hash $files]
    yards::write_file [file join $tmp nested deeper.spice] ".param sw_vth0_test = 0.013\n"
    expr {$before ne [yards::runner::content_hash $files]}
} -result 1

test runner-4 {an edit in another section leaves the hash alone} -body {
    set files [yards::runner::model_files [file join $tmp top.lib.spice] tt]
    set before [yards::runner::content_hash $files]
    yards::write_file [file join $tmp nested other.spice] ".param sw_vth0_other = 0.6\n"
    expr {$before eq [yards::runner::content_hash $files]}
} -result 1

test runner-5 {a missing include fails} -body {
    yards::write_file [file join $tmp broken.lib.spice] ".lib tt\n.include nested/missing.spice\n.endl tt\n"
    yards::runner::model_files [file join $tmp broken.lib.spice] tt
} -returnCodes error -match glob -result {yards: cannot read *missing.spice}

test runner-6 {nothing to hash fails} -body {
    yards::runner::content_hash {}
} -returnCodes error -result {yards: no file to hash}


# helpers for runs

proc divider {name top bottom {extra ""}} {
    set text "* divider $name\nv1 a 0 1\nr1 a b $top\nr2 b 0 $bottom\n.control\nop\n$extra"
    append text "echo \"yards p1 v1 \$&v(b)\"\necho \"yards-deck-end\"\n.endc\n.end\n"
    return [dict create name $name text $text includes {}]
}

# a launcher script that counts its calls, runs BODY, then starts the command
proc launcher {name body} {
    set path [file join $::tmp $name.sh]
    yards::write_file $path "#!/bin/sh\necho x >> [file join $::tmp $name.calls]\n$body\nexec \"\$@\"\n"
    file attributes $path -permissions 0755
    return $path
}

proc calls {name} {
    set path [file join $::tmp $name.calls]
    if {![file exists $path]} {
        return 0
    }
    return [llength [split [string trim [yards::read_file $path]] \n]]
}

# lines that the runner logs while SCRIPT runs, after its result or error
proc logged {script} {
    set ::logged {}
    rename ::yards::log ::yards::log_kept
    proc ::yards::log {message} {
        lappend ::logged $message
    }
    try {
        set code [catch {uplevel 1 $script} result]
    } finally {
        rename ::yards::log {}
        rename ::yards::log_kept ::yards::log
    }
    return [list $code $result $::logged]
}

proc wait_for {condition seconds} {
    set limit [expr {[clock milliseconds] + 1000 * $seconds}]
    while {![uplevel 1 [list expr $condition]]} {
        if {[clock milliseconds] > $limit} {
            return 0
        }
        after 50
    }
    return 1
}

# a second tclsh that holds the build folder until a stop file appears
proc spawn_holder {} {
    set script [file join $::tmp holder.tcl]
    yards::write_file $script [string map [list @LIB@ $::lib @BUILD@ $::yards::state(build) @TMP@ $::tmp] {
        lappend auto_path {@LIB@}
        package require yards
        set ::yards::state(build) {@BUILD@}
        yards::runner::claim
        close [open {@TMP@/holder.ready} w]
        set limit [expr {[clock seconds] + 30}]
        while {![file exists {@TMP@/holder.stop}] && [clock seconds] < $limit} {
            after 50
        }
        yards::runner::release
    }]
    file delete [file join $::tmp holder.ready] [file join $::tmp holder.stop]
    set child [exec [info nameofexecutable] $script >& [file join $::tmp holder.log] &]
    if {![wait_for {[file exists [file join $::tmp holder.ready]]} 20]} {
        error "the holder process $child did not claim the build folder"
    }
    return $child
}

proc stop_holder {} {
    close [open [file join $::tmp holder.stop] w]
    wait_for {![file exists [yards::runner::claim_path]]} 20
}

proc claim_file {text} {
    yards::write_file [yards::runner::claim_path] $text
}

# a failed claim test leaves neither a claim file nor a count behind
proc forget_claims {} {
    file delete [yards::runner::claim_path]
    set ::yards::runner::claims {}
}

# build folder claim

test runner-claim-1 {claims nest within one process and the last release removes the claim} -body {
    yards::runner::claim
    yards::runner::claim
    set held [file exists [yards::runner::claim_path]]
    yards::runner::release
    set inner [file exists [yards::runner::claim_path]]
    yards::runner::release
    list $held $inner [file exists [yards::runner::claim_path]]
} -cleanup forget_claims -result {1 1 0}

test runner-claim-2 {a release without a claim fails} -body {
    yards::runner::release
} -cleanup forget_claims -returnCodes error -match glob -result {yards: build folder * is not claimed by this run}

test runner-claim-3 {a live holder in another process refuses the claim, naming the folder and its pid} -body {
    set child [spawn_holder]
    try {
        set code [catch {yards::runner::claim} message]
    } finally {
        stop_holder
    }
    set folder [file normalize $::yards::state(build)]
    set pattern "yards: build folder $folder is in use by another run (pid $child: *holder.tcl*); wait for it or use another build folder"
    expr {$code == 1 && [string match $pattern $message] ? "refused" : $message}
} -cleanup forget_claims -result refused

test runner-claim-4 {a run refused by a live holder runs no deck} -body {
    set child [spawn_holder]
    try {
        set code [catch {yards::runner::run [list [divider refused 1k 1k]] -jobs 1 -cache 0 -launcher [launcher refused ""]} message]
    } finally {
        stop_holder
    }
    list $code [string match "*in use by another run (pid $child:*" $message] [calls refused]
} -cleanup forget_claims -result {1 1 0}

test runner-claim-5 {a claim left by a pid that is not alive is taken over, with a log line} -body {
    set dead [exec sh -c {echo $$}]
    claim_file "pid $dead\nhost [info hostname]\nstart 1\ncommand tclsh gone.tcl\n"
    lassign [logged {yards::runner::claim}] code result lines
    set holder [yards::runner::read_claim [yards::runner::claim_path] [yards::read_file [yards::runner::claim_path]]]
    yards::runner::release
    list $code [dict get $holder pid] [string match "*taking over the claim of pid $dead (tclsh gone.tcl)*" $lines]
} -cleanup forget_claims -result [list 0 [pid] 1]

test runner-claim-6 {a live pid with its own start time holds, one tick off is a reused pid} -body {
    set start [yards::runner::start_time 1]
    claim_file "pid 1\nhost [info hostname]\nstart $start\ncommand init\n"
    set held [catch {yards::runner::claim} message]
    claim_file "pid 1\nhost [info hostname]\nstart [expr {$start + 1}]\ncommand init\n"
    lassign [logged {yards::runner::claim}] code
    yards::runner::release
    list $held [string match {*in use by another run (pid 1: init)*} $message] $code
} -cleanup forget_claims -result {1 1 0}

test runner-claim-7 {a claim from another host is never taken over} -body {
    claim_file "pid 1\nhost not-[info hostname]\nstart 1\ncommand tclsh far.tcl\n"
    yards::runner::claim
} -cleanup forget_claims -returnCodes error -match glob -result "*in use by another run (pid 1 on host not-*: tclsh far.tcl); wait for it, or remove */run.lock if that run has ended"

test runner-claim-8 {a garbled claim file fails} -body {
    claim_file "pid twelve\nhost [info hostname]\n"
    yards::runner::claim
} -cleanup forget_claims -returnCodes error -match glob -result {yards: claim file */run.lock is garbled*}

# run folders and end markers

test runner-folder-1 {ngspice runs in a run folder of this process, whose deck carries its key} -body {
    file mkdir [yards::build_dir run 999999999 worker0]
    set deck [divider folder 1k 3k]
    set path [launcher where "pwd > [file join $::tmp where.txt]"]
    set results [yards::runner::run [list $deck] -jobs 1 -cache 0 -launcher $path]
    set folder [string trim [yards::read_file [file join $::tmp where.txt]]]
    set text [yards::read_file [file join $folder deck.sp]]
    list $results [expr {$folder eq [file normalize [yards::build_dir run [pid] worker0]]}] \
        [string match "*echo \"yards-deck-end [yards::runner::key $deck]\"\n*" $text] \
        [file exists [yards::build_dir run 999999999]]
} -result {{folder {p1 {v1 0.75}}} 1 1 0}

test runner-marker-1 {output whose end marker carries another key is refused and not run again} -body {
    set path [launcher rekey {sed -i 's/yards-deck-end [0-9a-f]*/yards-deck-end 0123abcd/' deck.sp}]
    set code [catch {yards::runner::run [list [divider rekey 1k 1k]] -jobs 1 -cache 0 -launcher $path} message]
    list $code $message [calls rekey]
} -match glob -result {1 {yards: 1 deck(s) failed: rekey: the end marker in ngspice's output does not carry this deck's key: yards-deck-end 0123abcd (log in */run/failed/rekey.log)} 1}

test runner-marker-2 {output without the end marker fails and is not run again} -body {
    set path [launcher unmarked {sed -i '/yards-deck-end/d' deck.sp}]
    set code [catch {yards::runner::run [list [divider unmarked 1k 1k]] -jobs 1 -cache 0 -launcher $path} message]
    list $code $message [calls unmarked]
} -match glob -result {1 {yards: 1 deck(s) failed: unmarked: ngspice ended without the deck's end marker: * (log in *unmarked.log)} 1}

test runner-marker-3 {a deck text without an end marker line fails by name before any launch} -body {
    set deck [divider nomarker 1k 1k]
    dict set deck text [string map {{echo "yards-deck-end"} {echo "done"}} [dict get $deck text]]
    set code [catch {yards::runner::run [list [divider first 1k 2k] $deck] -jobs 1 -cache 0 -launcher [launcher nomarker ""]} message]
    list $code $message [calls nomarker]
} -result {1 {yards: deck nomarker has no end marker line echo "yards-deck-end"} 0}

# cache entries hash their own results

test runner-cache-1 {a written entry is read back and runs no deck} -body {
    set deck [divider cached 2k 2k]
    set path [launcher cached ""]
    set first [yards::runner::run [list $deck] -jobs 1 -launcher $path]
    set second [yards::runner::run [list $deck] -jobs 1 -launcher $path]
    list $first $second [calls cached]
} -result {{cached {p1 {v1 0.5}}} {cached {p1 {v1 0.5}}} 1}

test runner-cache-tally {the session counts every deck asked for and those served from the cache} -body {
    set before $::yards::runner::tally
    yards::runner::run [list [divider tallied 3k 1k]] -jobs 1
    yards::runner::run [list [divider tallied 3k 1k] [divider tallied2 1k 3k]] -jobs 1
    list [expr {[dict get $::yards::runner::tally decks] - [dict get $before decks]}] \
        [expr {[dict get $::yards::runner::tally cached] - [dict get $before cached]}]
} -result {3 1}

proc cached_entry {} {
    set key [yards::runner::key [divider cached 2k 2k]]
    return [yards::build_dir cache [string range $key 0 1] $key.json]
}

test runner-cache-2 {a value edited to another valid number fails} -body {
    set path [cached_entry]
    set text [yards::read_file $path]
    yards::write_file $path [string map {{"v1" : "0.5"} {"v1" : "0.6"}} $text]
    set edited [expr {[yards::read_file $path] ne $text}]
    set code [catch {yards::runner::run [list [divider cached 2k 2k]] -jobs 1} message]
    yards::write_file $path $text
    list $edited $code $message
} -match glob -result {1 1 {yards: cache entry */cache/*.json does not match its own hash: remove it or the cache folder}}

test runner-cache-3 {an entry without its hash is garbled} -body {
    set path [cached_entry]
    set text [yards::read_file $path]
    set data [json::json2dict $text]
    yards::write_file $path [json::write object deck [json::write string cached] \
        results [json::write object p1 [json::write object v1 [json::write string 0.5]]]]
    set code [catch {yards::runner::run [list [divider cached 2k 2k]] -jobs 1} message]
    yards::write_file $path $text
    list [dict exists $data hash] $code $message
} -match glob -result {1 1 {yards: cache entry */cache/*.json is garbled: remove it or the cache folder}}

test runner-cache-4 {a hash that is not 64 hex digits is garbled} -body {
    set path [cached_entry]
    set text [yards::read_file $path]
    regsub {("hash"\s*:\s*"[0-9a-f]{63})[0-9a-f]"} $text {\1"} short
    yards::write_file $path $short
    set code [catch {yards::runner::run [list [divider cached 2k 2k]] -jobs 1} message]
    yards::write_file $path $text
    list [expr {$short ne $text}] $code $message
} -match glob -result {1 1 {yards: cache entry * is garbled: remove it or the cache folder}}

test runner-cache-5 {the results hash follows every value, name and point} -body {
    set base [yards::runner::results_hash {p1 {v1 0.5 v2 {}}}]
    list [expr {$base eq [yards::runner::results_hash {p1 {v2 {} v1 0.5}}]}] \
        [expr {$base ne [yards::runner::results_hash {p1 {v1 0.50001 v2 {}}}]}] \
        [expr {$base ne [yards::runner::results_hash {p1 {v1 0.5 v3 {}}}]}] \
        [expr {$base ne [yards::runner::results_hash {p2 {v1 0.5 v2 {}}}]}]
} -result {1 1 1 1}

# failed decks

test runner-fail-1 {a truncated netlist runs once, and its error names the deck, the netlist and the first error} -body {
    set netlist [file join $::tmp divider_cut.spice]
    yards::write_file $netlist ".subckt divider a b\nr1 a b 1k\nr2 b 0 1k\n"
    set text "* cut divider\n.include \"$netlist\"\nv1 a 0 1\nx1 a b divider\n.control\nop\n"
    append text "echo \"yards p1 v1 \$&v(b)\"\necho \"yards-deck-end\"\n.endc\n.end\n"
    set deck [dict create name cut_divider text $text includes [list $netlist]]
    lassign [logged {yards::runner::run [list $deck] -jobs 1 -cache 0 -label "nominal decks" -launcher [launcher cut ""]}] code message lines
    list $code $message [calls cut] [lsearch -inline -all $lines {nominal decks: 1 of 1 points, 1 of 1 decks, 1 failed, * s elapsed}]
} -match glob -result {1 {yards: 1 deck(s) failed: cut_divider: ngspice exited with status 1 on netlist */divider_cut.spice: Error: Mismatch of .subckt ... .ends statements! (log in */run/failed/cut_divider.log)} 1 {{nominal decks: 1 of 1 points, 1 of 1 decks, 1 failed, * s elapsed}}}

test runner-fail-2 {a deck whose ngspice is killed by a signal runs once more} -body {
    set path [launcher killed "if \[ ! -e [file join $::tmp killed.mark] \]; then touch [file join $::tmp killed.mark]; kill -9 \$\$; fi"]
    lassign [logged {yards::runner::run [list [divider killed 1k 4k]] -jobs 1 -cache 0 -launcher $path}] code results lines
    list $code $results [calls killed] [lsearch -inline -all $lines {killed: ngspice was killed by SIGKILL, running it once more}]
} -result {0 {killed {p1 {v1 0.8}}} 2 {{killed: ngspice was killed by SIGKILL, running it once more}}}

test runner-fail-3 {a deck killed twice fails after its second run} -body {
    set path [launcher twice {kill -9 $$}]
    set code [catch {yards::runner::run [list [divider twice 1k 1k]] -jobs 1 -cache 0 -launcher $path} message]
    list $code $message [calls twice]
} -match glob -result {1 {yards: 1 deck(s) failed: twice: ngspice was killed by SIGKILL twice: no output (log in */run/failed/twice.log)} 2}

test runner-fail-4 {a failed deck among good ones leaves the others' results and names only itself} -body {
    set path [launcher mixed {case "$(cat deck.sp)" in *"divider bad"*) exit 3;; esac}]
    set decks [list [divider good 1k 1k] [divider bad 1k 1k] [divider fine 3k 1k]]
    lassign [logged {yards::runner::run $decks -jobs 2 -cache 0 -label mixed -launcher $path}] code message lines
    list $code $message [lindex $lines end]
} -match glob -result {1 {yards: 1 deck(s) failed: bad: ngspice exited with status 3: no output (log in *bad.log)} {mixed: 3 of 3 points, 3 of 3 decks, 1 failed, * s elapsed}}

test runner-evidence-1 {the first line that names an error, else the last non-empty line} -body {
    list [yards::runner::evidence "Circuit: x\nError: first\nERROR: fatal error\n"] \
        [yards::runner::evidence "Circuit: x\nERROR: fatal error\nError: first\n"] \
        [yards::runner::evidence "Circuit: x\nNote: last\n\n"] \
        [yards::runner::evidence ""]
} -result {{Error: first} {ERROR: fatal error} {Note: last} {no output}}

# point counts and progress

test runner-points-1 {points are counted from yards-point blocks, else yards lines, else given} -body {
    set blocks [dict create name b includes {} text "echo \"yards-point p1\"\necho \"yards-point-end\"\necho \"yards-point p2\"\necho \"yards p9 x 1\"\necho \"yards-deck-end\"\n"]
    set lines [dict create name l includes {} text "echo \"yards p1 a \$&a\"\necho \"yards p1 b \$&b\"\necho \"yards-deck-end\"\n"]
    set given [dict replace $lines points 7]
    lmap deck [list $blocks $lines $given] {
        set item [yards::runner::prepare $deck 00 x]
        list [dict get $item mode] [dict get $item points]
    }
} -result {{block 2} {line 2} {line 7}}

test runner-points-2 {a given point count that is not a whole number fails} -body {
    yards::runner::prepare [dict create name given includes {} points -1 text "echo \"yards-deck-end\"\n"] 00 x
} -returnCodes error -result {yards: deck given: its point count must be a whole number, not '-1'}

proc slow_deck {name count} {
    set text "* slow $name\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\n"
    for {set k 1} {$k <= $count} {incr k} {
        append text "echo \"yards-point p$k\"\nprint v(b)\necho \"yards-point-end\"\n"
        if {$k % 4 == 0} {
            append text "shell sleep 0.1\n"
        }
    }
    append text "echo \"yards-deck-end\"\n.endc\n.end\n"
    return [dict create name $name text $text includes {}]
}

test runner-progress-1 {one large deck prints points as they come, in at most twelve lines} -body {
    lassign [logged {yards::runner::run [list [slow_deck slow 40]] -jobs 1 -cache 0 -label "slow decks"}] code results lines
    set during [lsearch -all -inline $lines {slow decks: * of 40 points, 0 of 1 decks, * s elapsed, about * s left}]
    list $code [dict size [dict get $results slow]] [expr {[llength $lines] <= 12}] [expr {[llength $during] >= 3}] \
        [lindex $lines end]
} -match glob -result {0 40 1 1 {slow decks: 40 of 40 points, 1 of 1 decks, * s elapsed}}

test runner-progress-2 {thirty one-point decks print at most twelve lines, each with points and time} -body {
    set decks {}
    for {set k 1} {$k <= 30} {incr k} {
        lappend decks [divider many$k 1k ${k}k]
    }
    lassign [logged {yards::runner::run $decks -jobs 2 -cache 0 -label "many decks"}] code results lines
    set progress [lrange $lines 1 end]
    list $code [dict size $results] [expr {[llength $lines] <= 12}] [llength $progress] \
        [llength [lsearch -all -inline $progress {many decks: * of 30 points, * of 30 decks, * s elapsed*}]] \
        [lindex $lines 0]
} -result {0 30 1 10 10 {many decks: 30 to run (30 points), 0 cached, 2 workers}}

# two processes in one build folder

proc spawn_run {name deck} {
    set script [file join $::tmp $name.tcl]
    yards::write_file $script [string map [list @LIB@ $::lib @BUILD@ $::yards::state(build) @TMP@ $::tmp @NAME@ $name @DECK@ $deck] {
        lappend auto_path {@LIB@}
        package require yards
        set ::yards::state(build) {@BUILD@}
        yards::load_kit
        yards::runner::key {@DECK@}
        close [open {@TMP@/@NAME@.ready} w]
        set limit [expr {[clock seconds] + 30}]
        while {![file exists {@TMP@/go}] && [clock seconds] < $limit} {
            after 10
        }
        set code [catch {yards::runner::run [list {@DECK@}] -jobs 1 -cache 0} result]
        yards::write_file {@TMP@/@NAME@.answer} [list $code $result]
    }]
    return [exec [info nameofexecutable] $script >& [file join $::tmp $name.log] &]
}

test runner-concurrent-1 {two processes running different decks in one build folder: each gets its own results or is refused by name} -body {
    set decks [list [divider third 2k 1k "shell sleep 1\n"] [divider twothirds 1k 2k "shell sleep 1\n"]]
    set alone [lmap deck $decks {yards::runner::run [list $deck] -jobs 1 -cache 0}]
    file delete [file join $::tmp go]
    set children [list [spawn_run first [lindex $decks 0]] [spawn_run second [lindex $decks 1]]]
    set ready [wait_for {[file exists [file join $::tmp first.ready]] && [file exists [file join $::tmp second.ready]]} 30]
    close [open [file join $::tmp go] w]
    set answered [wait_for {[file exists [file join $::tmp first.answer]] && [file exists [file join $::tmp second.answer]]} 40]
    set folder [file normalize $::yards::state(build)]
    set outcomes {}
    foreach name {first second} own $alone other {second first} pid [lreverse $children] {
        lassign [yards::read_file [file join $::tmp $name.answer]] code result
        if {$code == 0 && $result eq $own} {
            lappend outcomes own
        } elseif {$code == 1 && [string match "yards: build folder $folder is in use by another run (pid $pid: *$other.tcl); *" $result]} {
            lappend outcomes refused
        } else {
            lappend outcomes "$name: $code $result"
        }
    }
    list $ready $answered [lsort $outcomes]
} -match regexp -result {^1 1 \{?(own own|own refused)\}?$}


# projects in other folders

proc project {name {edit {}}} {
    set folder [file join $::tmp $name]
    set text [yards::read_file [file join $::lib .. tests cases nand2_1.c.spice]]
    yards::write_file [file join $folder extract nand2_1.c.spice] [string map $edit $text]
    if {![file exists [file join $folder templates]]} {
        file copy [file join $::lib .. templates] [file join $folder templates]
    }
    return $folder
}

# SCRIPT runs in FOLDER as the project's root, with the build folder relative to it, as in a clone
proc in_project {folder script} {
    set here [pwd]
    set build $::yards::state(build)
    set home $::yards::home
    cd $folder
    set ::yards::state(build) build
    set ::yards::home $folder
    try {
        return [uplevel 1 $script]
    } finally {
        set ::yards::state(build) $build
        set ::yards::home $home
        cd $here
    }
}

proc served {script} {
    set before $::yards::runner::tally
    set results [uplevel 1 $script]
    set decks [expr {[dict get $::yards::runner::tally decks] - [dict get $before decks]}]
    set cached [expr {[dict get $::yards::runner::tally cached] - [dict get $before cached]}]
    return [list $results "$cached of $decks"]
}

test runner-move-1 {a cache made in one project folder serves a copy of the project in another} -body {
    set first [project clone_a]
    set second [project clone_b]
    set made [in_project $first {
        set deck [yards::pins::leakage_deck nand2_1 extract/nand2_1.c.spice]
        served {yards::runner::run [list $deck] -jobs 1 -launcher [launcher clone_a ""]}
    }]
    file mkdir [file join $second build]
    file copy [file join $first build cache] [file join $second build cache]
    set moved [in_project $second {
        set other [yards::pins::leakage_deck nand2_1 extract/nand2_1.c.spice]
        served {yards::runner::run [list $other] -jobs 1 -launcher [launcher clone_b ""]}
    }]
    list [expr {[dict get $deck text] ne [dict get $other text]}] [lindex $made 1] [lindex $moved 1] \
        [expr {[lindex $moved 0] eq [lindex $made 0]}] [dict size [dict get [lindex $made 0] nand2_1.leakage]] \
        [calls clone_a] [calls clone_b]
} -result {1 {0 of 1} {1 of 1} 1 4 1 0}

test runner-move-2 {a netlist one character off misses the copied cache} -body {
    set edited [project clone_c {w=0.65 w=0.66}]
    file mkdir [file join $edited build]
    file copy [file join $::tmp clone_a build cache] [file join $edited build cache]
    set moved [in_project $edited {
        set deck [yards::pins::leakage_deck nand2_1 extract/nand2_1.c.spice]
        served {yards::runner::run [list $deck] -jobs 1 -launcher [launcher clone_c ""]}
    }]
    set sizes [lmap name {clone_a clone_c} {file size [file join $::tmp $name extract nand2_1.c.spice]}]
    list [expr {[lindex $sizes 0] == [lindex $sizes 1]}] [lindex $moved 1] [calls clone_c]
} -result {1 {0 of 1} 1}

test runner-move-3 {the deck in the run folder names its netlist from there and the models as before} -body {
    set folder [file join $::tmp clone_c]
    set text [yards::read_file [file join $folder build run [pid] worker0 deck.sp]]
    set models [yards::decks::models_line [yards::kit::record section]]
    list [string first $folder $text] [string first [file normalize $folder] $text] \
        [regexp {\n\.include "\.\./\.\./\.\./\.\./extract/nand2_1\.c\.spice"\n} $text] \
        [expr {[string first "\n$models\n" $text] >= 0}] [string match /opt/pdk/* [yards::kit::record models]]
} -result {-1 -1 1 1 1}

proc include_deck {name path {named ""}} {
    if {$named eq ""} {
        set named $path
    }
    set text "* include $name\n.include \"$named\"\nv1 a 0 1\nx1 a b divider\n.control\nop\n"
    append text "echo \"yards p1 v1 \$&v(b)\"\necho \"yards-deck-end\"\n.endc\n.end\n"
    return [dict create name $name text $text includes [list $path]]
}

test runner-move-4 {one netlist at two paths, or named through a link where the deck has its normalized name, has one key} -body {
    set netlist ".subckt divider a b\nr1 a b 1k\nr2 b 0 1k\n.ends\n"
    yards::write_file [file join $::tmp real one divider.spice] $netlist
    yards::write_file [file join $::tmp real two divider.spice] $netlist
    file link -symbolic [file join $::tmp linked] [file join $::tmp real]
    set plain [file join $::tmp real one divider.spice]
    set linked [file join $::tmp linked one divider.spice]
    set keys [list [yards::runner::key [include_deck d $plain]] \
        [yards::runner::key [include_deck d [file join $::tmp real two divider.spice]]] \
        [yards::runner::key [include_deck d $linked [file normalize $linked]]]]
    llength [lsort -unique $keys]
} -result 1

test runner-move-5 {a netlist named through a link runs from the run folder} -body {
    set linked [file join $::tmp linked two divider.spice]
    yards::runner::run [list [include_deck linked $linked]] -jobs 1 -cache 0
} -result {linked {p1 {v1 0.5}}}

test runner-move-6 {a name that merely begins or ends with the netlist's path is left alone} -body {
    yards::runner::swap_paths ".include \"/n/d.spice\"\n* /n/d.spice.old /m/n/d.spice /n/d.spicex\nwrdata=/n/d.spice\n" {/n/d.spice T}
} -result ".include \"T\"\n* /n/d.spice.old /m/n/d.spice /n/d.spicex\nwrdata=T\n"

test runner-move-7 {a missing netlist fails by name and runs nothing} -body {
    set deck [include_deck missing [file join $::tmp nowhere divider.spice]]
    set code [catch {yards::runner::run [list $deck] -jobs 1 -launcher [launcher missing ""]} message]
    list $code $message [calls missing]
} -match glob -result {1 {yards: cannot read */nowhere/divider.spice} 0}

test runner-move-8 {a folder given as a netlist fails by name} -body {
    yards::runner::key [include_deck folder [file join $::tmp real]]
} -returnCodes error -match glob -result {yards: cannot read */real}

file delete -force $tmp
cleanupTests
