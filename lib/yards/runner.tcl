namespace eval yards::runner {
    variable model_hash ""
    variable version_line ""
    variable pool
    array set pool {}
    variable claims [dict create]
    # decks asked for and decks served from the cache, over the session
    variable tally [dict create decks 0 cached 0]
}

# every file a deck loads, nested includes too, hashed once a session
proc yards::runner::model_files {library section} {
    set files [list $library]
    set base [file dirname $library]
    set text [yards::read_file $library]
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.lib\s+(\S+)\s*$} $line -> name]} {
            set inside [expr {$name eq $section}]
            continue
        }
        if {[regexp -nocase {^\.endl} $line]} {
            set inside 0
            continue
        }
        if {$inside && [regexp -nocase {^\.inc(?:lude)?\s+"?([^"\s]+)"?} $line -> path]} {
            lappend files {*}[include_tree [file join $base $path]]
        }
    }
    return $files
}

proc yards::runner::include_tree {path} {
    set files [list $path]
    set base [file dirname $path]
    foreach line [split [yards::read_file $path] \n] {
        if {[regexp -nocase {^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?} $line -> child]} {
            lappend files {*}[include_tree [file join $base $child]]
        }
    }
    return $files
}

proc yards::runner::model_hash {} {
    variable model_hash
    if {$model_hash ne ""} {
        return $model_hash
    }
    set files {}
    foreach section [list [yards::kit::record section] [yards::kit::record mm_section]] {
        lappend files {*}[model_files [yards::kit::record models] $section]
    }
    set model_hash [content_hash $files]
    return $model_hash
}

# one hash over the contents of a set of files, by the system's sha256sum
proc yards::runner::content_hash {files} {
    set files [lsort -unique $files]
    if {[llength $files] == 0} {
        yards::fail "no file to hash"
    }
    if {[catch {exec sha256sum {*}$files} listing]} {
        yards::fail "cannot hash the kit model files: $listing"
    }
    return [sha2::sha256 -hex $listing]
}

proc yards::runner::version_line {} {
    variable version_line
    if {$version_line ne ""} {
        return $version_line
    }
    if {[auto_execok ngspice] eq ""} {
        yards::fail "ngspice is not on PATH"
    }
    catch {exec ngspice -v 2>@1} output
    if {![regexp {ngspice-[0-9]+[^\n]*} $output version_line]} {
        yards::fail "ngspice -v printed no version line"
    }
    set version_line [string trim $version_line]
    return $version_line
}

# cache key of a deck: its text, the files it includes, the models, style and simulator.
# tcllib's SHA-256 runs in Tcl here at about 4 s a megabyte, and decks reach megabytes, so the
# system's sha256sum takes the text on its standard input.
# An included netlist enters the key by its contents, and its path in the text is replaced by
# that digest, so that a project in another folder finds its cache entries
proc yards::runner::key {deck} {
    set tokens {}
    set material ""
    foreach path [dict get $deck includes] {
        set hash [file_digest $path]
        lappend tokens $path include:$hash
        append material "include $hash\n"
    }
    set material "deck\n[swap_paths [dict get $deck text] $tokens]\n$material"
    append material "models [model_hash]\n"
    append material "style $::yards::state(style) tolerance $::yards::state(tolerance)\n"
    append material "simulator [version_line]\n"
    return [digest $material]
}

# the file goes in as bytes, since read_file would turn CR LF into LF
proc yards::runner::file_digest {path} {
    if {![file readable $path] || ![file isfile $path]} {
        yards::fail "cannot read $path"
    }
    if {[catch {exec sha256sum < $path} output] || ![regexp {^([0-9a-f]{64})\s} $output -> hash]} {
        yards::fail "sha256sum could not hash $path: $output"
    }
    return $hash
}

# each path of PAIRS (path, then what replaces it) where the text names it whole, as given when
# absolute and as file normalize gives it, the longer names first
proc yards::runner::swap_paths {text pairs} {
    set names {}
    foreach {path replacement} $pairs {
        set forms [list [file normalize $path]]
        if {[file pathtype $path] eq "absolute"} {
            lappend forms $path
        }
        foreach form [lsort -unique $forms] {
            lappend names [list [string length $form] $form $replacement]
        }
    }
    foreach name [lsort -integer -decreasing -index 0 $names] {
        lassign $name length form replacement
        if {[string first $form $text] < 0} {
            continue
        }
        regsub -all {[][{}()*+?.\\^$|]} $form {\\&} pattern
        set replacement [string map {\\ \\\\ & \\&} $replacement]
        regsub -all "(^|\[\\s\"'=\])$pattern\(?=\$|\[\\s\"'\])" $text "\\1$replacement" text
    }
    return $text
}

# the deck as ngspice runs it in a run folder: its netlists named from that folder, so that
# nothing in the folder names the project's own path
proc yards::runner::run_text {item folder} {
    set pairs {}
    foreach path [dict get $item deck includes] {
        lappend pairs $path [yards::relative_path $path $folder]
    }
    return [swap_paths [dict get $item text] $pairs]
}

proc yards::runner::digest {text} {
    if {[catch {exec sha256sum << $text} output] || ![regexp {^([0-9a-f]{64})\s} $output -> hash]} {
        yards::fail "sha256sum could not hash a deck: $output"
    }
    return $hash
}

proc yards::runner::number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# results come as lines "yards ID NAME VALUE", or as blocks that ngspice's print writes at full
# precision: "yards-point ID", then "NAME = VALUE" lines, then "yards-point-end". An empty or
# non-numeric value is a failed measure
proc yards::runner::parse_output {text} {
    set results [dict create]
    set point ""
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[regexp {^yards-point (\S+)$} $line -> id]} {
            # a point measured over two transients prints two blocks under one id
            set point $id
            if {![dict exists $results $point]} {
                dict set results $point {}
            }
            continue
        }
        if {$line eq "yards-point-end"} {
            set point ""
            continue
        }
        if {$point ne ""} {
            if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
                dict set results $point $name [expr {[number $value] ? double($value) : ""}]
            }
            continue
        }
        if {![regexp {^yards\s+(\S+)\s+(\S+)\s*(.*)$} $line -> id name value]} {
            continue
        }
        set value [string trim $value]
        if {![number $value]} {
            dict set results $id $name ""
        } else {
            dict set results $id $name [expr {double($value)}]
        }
    }
    return $results
}

# an entry carries a hash of its own results, so that a value edited by hand to another valid
# number is caught
proc yards::runner::results_hash {results} {
    set text ""
    foreach id [lsort [dict keys $results]] {
        append text [list point $id] \n
        set measures [dict get $results $id]
        foreach name [lsort [dict keys $measures]] {
            append text [list $name [dict get $measures $name]] \n
        }
    }
    return [digest $text]
}

proc yards::runner::cache_read {path} {
    set text [yards::read_file $path]
    if {[catch {json::json2dict $text} data] || ![dict exists $data results] || ![dict exists $data deck]} {
        yards::fail "cache entry $path is garbled: remove it or the cache folder"
    }
    dict for {id measures} [dict get $data results] {
        if {[catch {dict size $measures}]} {
            yards::fail "cache entry $path is garbled at $id"
        }
        dict for {name value} $measures {
            if {$value ne "" && ![number $value]} {
                yards::fail "cache entry $path is garbled at $id $name"
            }
        }
    }
    if {![dict exists $data hash] || ![regexp {^[0-9a-f]{64}$} [dict get $data hash]]} {
        yards::fail "cache entry $path is garbled: remove it or the cache folder"
    }
    if {[results_hash [dict get $data results]] ne [dict get $data hash]} {
        yards::fail "cache entry $path does not match its own hash: remove it or the cache folder"
    }
    return [dict get $data results]
}

proc yards::runner::cache_write {path deck results} {
    set entries {}
    dict for {id measures} $results {
        set fields {}
        dict for {name value} $measures {
            lappend fields $name [json::write string $value]
        }
        lappend entries $id [json::write object {*}$fields]
    }
    set text [json::write object deck [json::write string [dict get $deck name]] \
        results [json::write object {*}$entries] hash [json::write string [results_hash $results]]]
    yards::write_file $path $text
}

# one process at a time in a build folder. The claim file names its holder, and claims of one
# process nest, so that a command can hold the folder across several runner passes
proc yards::runner::claim_path {} {
    return [file normalize [yards::build_dir run.lock]]
}

proc yards::runner::claim {} {
    variable claims
    set path [claim_path]
    if {[dict exists $claims $path]} {
        dict incr claims $path
        return $path
    }
    set folder [file dirname $path]
    file mkdir $folder
    set own $path.[pid]
    set mine [claim_text]
    for {set attempt 0} {$attempt < 5} {incr attempt} {
        # a hard link appears whole or not at all, so no reader sees a half-written claim
        yards::write_file $own $mine
        set failed [catch {file link -hard $path $own} message]
        file delete $own
        if {!$failed} {
            dict set claims $path 1
            return $path
        }
        if {![file exists $path]} {
            if {$attempt > 0} {
                continue
            }
            yards::fail "cannot claim build folder $folder: $message"
        }
        if {[catch {yards::read_file $path} text]} {
            continue
        }
        set holder [read_claim $path $text]
        if {[dict get $holder host] ne [info hostname]} {
            yards::fail "build folder $folder is in use by another run (pid [dict get $holder pid] on host [dict get $holder host]: [dict get $holder command]); wait for it, or remove $path if that run has ended"
        }
        if {[alive $holder]} {
            yards::fail "build folder $folder is in use by another run (pid [dict get $holder pid]: [dict get $holder command]); wait for it or use another build folder"
        }
        take_over $path $text $holder
    }
    yards::fail "cannot claim build folder $folder: its claim file $path keeps changing"
}

proc yards::runner::release {} {
    variable claims
    set path [claim_path]
    if {![dict exists $claims $path]} {
        yards::fail "build folder [file dirname $path] is not claimed by this run"
    }
    dict incr claims $path -1
    if {[dict get $claims $path] > 0} {
        return
    }
    dict unset claims $path
    if {![catch {read_claim $path [yards::read_file $path]} holder] && [dict get $holder pid] == [pid]
            && [dict get $holder host] eq [info hostname]} {
        file delete $path
    }
}

proc yards::runner::claim_text {} {
    set command [info nameofexecutable]
    if {[info exists ::argv0]} {
        set command [concat [list $::argv0] $::argv]
    }
    set command [string map {\n " " \r " "} $command]
    return "pid [pid]\nhost [info hostname]\nstart [start_time [pid]]\ncommand $command\n"
}

proc yards::runner::read_claim {path text} {
    set holder [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(pid|host|start|command) (.*)$} $line -> field value]} {
            dict set holder $field $value
        }
    }
    if {[dict size $holder] != 4 || ![string is integer -strict [dict get $holder pid]] || [dict get $holder host] eq ""} {
        yards::fail "claim file $path is garbled: remove it if no run uses the build folder [file dirname $path]"
    }
    return $holder
}

# start of a process in clock ticks since boot, which tells a live holder from a later process
# that got the same pid
proc yards::runner::start_time {process} {
    if {[catch {yards::read_file /proc/$process/stat} text] || ![regexp {\)\s+(.*)$} $text -> fields]
            || ![string is integer -strict [lindex $fields 19]]} {
        return unknown
    }
    return [lindex $fields 19]
}

# without /proc nothing can be told about the holder, so it counts as alive
proc yards::runner::alive {holder} {
    if {![file isdirectory /proc/self]} {
        return 1
    }
    set process [dict get $holder pid]
    if {![file isdirectory /proc/$process]} {
        return 0
    }
    set start [dict get $holder start]
    return [expr {$start eq "unknown" || [start_time $process] eq "unknown" || [start_time $process] eq $start}]
}

# the stale claim is moved aside before it is removed. When a third process claimed the folder
# in between, the moved file is its live claim, and it goes back
proc yards::runner::take_over {path text holder} {
    set aside $path.stale.[pid]
    if {[catch {file rename $path $aside}]} {
        return
    }
    if {[catch {yards::read_file $aside} moved] || $moved ne $text} {
        catch {file link -hard $path $aside}
        file delete $aside
        return
    }
    file delete $aside
    yards::log "build folder [file dirname $path]: taking over the claim of pid [dict get $holder pid] ([dict get $holder command]), which is no longer running"
}

# run decks in at most N ngspice processes, one run folder per worker of this process
proc yards::runner::run {decks args} {
    set options [yards::options {-jobs 0 -launcher "" -cache 1 -label decks} $args]
    claim
    try {
        return [run_claimed $decks $options]
    } finally {
        release
    }
}

proc yards::runner::run_claimed {decks options} {
    variable pool
    variable tally
    set jobs [yards::jobs [dict get $options -jobs]]
    set cacheDir [yards::build_dir cache]
    set results [dict create]
    set queue {}
    set points 0
    foreach deck $decks {
        set key [key $deck]
        set cachePath [file join $cacheDir [string range $key 0 1] $key.json]
        if {[dict get $options -cache] && [file exists $cachePath]} {
            dict set results [dict get $deck name] [cache_read $cachePath]
            continue
        }
        set item [prepare $deck $key $cachePath]
        incr points [dict get $item points]
        lappend queue $item
    }
    set total [llength $queue]
    dict incr tally decks [llength $decks]
    dict incr tally cached [expr {[llength $decks] - $total}]
    if {$total == 0} {
        return $results
    }
    set label [dict get $options -label]
    yards::log "$label: $total to run ($points points), [expr {[llength $decks] - $total}] cached, $jobs workers"
    remove_old_folders

    array unset pool
    set pool(queue) $queue
    set pool(running) 0
    set pool(done) 0
    set pool(failed) 0
    set pool(total) $total
    set pool(points) 0
    set pool(points,total) $points
    set pool(tenth) 0
    set pool(start) [clock milliseconds]
    set pool(errors) {}
    set pool(results) {}
    set pool(serial) 0
    set pool(command) [list {*}[dict get $options -launcher] {*}[line_buffer] ngspice -b deck.sp]
    set pool(label) $label
    set pool(free) {}
    for {set worker 0} {$worker < $jobs} {incr worker} {
        lappend pool(free) $worker
    }
    while {[llength $pool(queue)] > 0 && [llength $pool(free)] > 0} {
        start_next
    }
    while {$pool(running) > 0} {
        vwait ::yards::runner::pool(running)
        while {[llength $pool(queue)] > 0 && [llength $pool(free)] > 0} {
            start_next
        }
    }
    foreach {name deckResults} $pool(results) {
        dict set results $name $deckResults
    }
    if {[llength $pool(errors)] > 0} {
        yards::fail "[llength $pool(errors)] deck(s) failed: [join $pool(errors) {; }]"
    }
    return $results
}

# the deck's cache key goes into its end marker, so output is taken only from the deck that
# was written
proc yards::runner::prepare {deck key cachePath} {
    set name [dict get $deck name]
    set text [dict get $deck text]
    if {[regsub -all -line {^([ \t]*echo[ \t]+"yards-deck-end)("[ \t]*)$} $text "\\1 $key\\2" text] == 0} {
        yards::fail "deck $name has no end marker line echo \"yards-deck-end\""
    }
    set blocks [regexp -all -line {^[ \t]*echo[ \t]+"yards-point[ \t]} $text]
    set mode [expr {$blocks > 0 ? "block" : "line"}]
    if {[dict exists $deck points]} {
        set points [dict get $deck points]
        if {![string is integer -strict $points] || $points < 0} {
            yards::fail "deck $name: its point count must be a whole number, not '$points'"
        }
    } elseif {$blocks > 0} {
        set points $blocks
    } else {
        set points [regexp -all -line {^[ \t]*echo[ \t]+"yards[ \t]+\S+[ \t]+\S} $text]
    }
    return [dict create deck $deck key $key cache $cachePath text $text points $points mode $mode]
}

# ngspice writes its standard output into a pipe in blocks, so a long deck would show no
# progress until it ends. stdbuf makes it write line by line
proc yards::runner::line_buffer {} {
    variable warned
    if {[auto_execok stdbuf] ne ""} {
        return {stdbuf -oL}
    }
    if {![info exists warned]} {
        set warned 1
        yards::log "stdbuf is not on PATH, so progress within a deck shows only when the deck ends"
    }
    return {}
}

proc yards::runner::worker_folder {worker} {
    return [yards::build_dir run [pid] worker$worker]
}

# the claim keeps every other process out of this build folder, so run folders of other pids
# are left over from ended runs
proc yards::runner::remove_old_folders {} {
    foreach folder [glob -nocomplain -type d -directory [yards::build_dir run] *] {
        set name [file tail $folder]
        if {[string is digit -strict $name] && $name != [pid]} {
            file delete -force $folder
        }
    }
}

proc yards::runner::start_next {} {
    variable pool
    set pool(queue) [lassign $pool(queue) item]
    set pool(free) [lassign $pool(free) worker]
    launch $item $worker 0
}

proc yards::runner::launch {item worker attempt} {
    variable pool
    set folder [worker_folder $worker]
    set here [pwd]
    set failed [catch {
        file mkdir $folder
        yards::write_file [file join $folder .spiceinit] \
            "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
        yards::write_file [file join $folder deck.sp] [run_text $item $folder]
        cd $folder
        open |[list {*}$pool(command) 2>@1] r
    } channel]
    cd $here
    if {$failed} {
        settle $item $worker "cannot start ngspice" $channel ""
        return
    }
    fconfigure $channel -blocking 0 -buffering line
    set id [incr pool(serial)]
    set pool(output,$id) ""
    set pool(tail,$id) ""
    set pool(seen,$id) 0
    fileevent $channel readable [list ::yards::runner::collect $id $channel $item $worker $attempt]
    incr pool(running)
}

proc yards::runner::collect {id channel item worker attempt} {
    variable pool
    set chunk [read $channel]
    append pool(output,$id) $chunk
    count_points $id $item $chunk
    if {![eof $channel]} {
        progress
        return
    }
    fconfigure $channel -blocking 1
    set ending ""
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                set ending [list status [lindex $code 2]]
            }
            CHILDKILLED {
                set ending [list signal [lindex $code 2]]
            }
        }
    }
    set output $pool(output,$id)
    incr pool(points) [expr {-$pool(seen,$id)}]
    unset pool(output,$id) pool(tail,$id) pool(seen,$id)
    if {[catch {finish $item $worker $attempt $ending $output} message]} {
        settle $item $worker "its output could not be taken" $message $output
    }
    incr pool(running) -1
}

# points seen so far in a deck's output, never more than the deck was counted for
proc yards::runner::count_points {id item chunk} {
    variable pool
    set lines [split $pool(tail,$id)$chunk \n]
    set pool(tail,$id) [lindex $lines end]
    set pattern [expr {[dict get $item mode] eq "block" ? {^yards-point \S+\s*$} : {^yards\s+\S+\s+\S+}}]
    set count 0
    foreach line [lrange $lines 0 end-1] {
        if {[regexp $pattern $line]} {
            incr count
        }
    }
    set seen [expr {min([dict get $item points], $pool(seen,$id) + $count)}]
    incr pool(points) [expr {$seen - $pool(seen,$id)}]
    set pool(seen,$id) $seen
}

# only a signal earns a second run, since a non-zero exit or a missing end marker comes back
# the same
proc yards::runner::finish {item worker attempt ending output} {
    set name [dict get $item deck name]
    yards::write_file [file join [worker_folder $worker] deck.log] $output
    if {[lindex $ending 0] eq "signal" && $attempt == 0} {
        yards::log "$name: ngspice was killed by [lindex $ending 1], running it once more"
        launch $item $worker 1
        return
    }
    set detail [evidence $output]
    switch -- [lindex $ending 0] {
        signal {
            set reason "ngspice was killed by [lindex $ending 1] twice"
        }
        status {
            set reason "ngspice exited with status [lindex $ending 1]"
        }
        default {
            set reason ""
            if {![regexp -line "^yards-deck-end [dict get $item key]\\s*$" $output]} {
                set reason "ngspice ended without the deck's end marker"
                if {[regexp -line {^yards-deck-end\M.*$} $output marker]} {
                    set reason "the end marker in ngspice's output does not carry this deck's key"
                    set detail [string trim $marker]
                }
            }
        }
    }
    if {$reason ne ""} {
        settle $item $worker $reason $detail $output
        return
    }
    set results [parse_output $output]
    cache_write [dict get $item cache] [dict get $item deck] $results
    settle $item $worker "" "" $output $results
}

# a deck is done, with results or with a reason why not
proc yards::runner::settle {item worker reason detail output {results {}}} {
    variable pool
    set deck [dict get $item deck]
    set name [dict get $deck name]
    if {$reason eq ""} {
        lappend pool(results) $name $results
    } else {
        set keep [yards::build_dir run failed $name.log]
        yards::write_file $keep $output
        # the kept deck names its netlists by absolute path, so that it runs from any folder
        yards::write_file [yards::build_dir run failed $name.sp] [dict get $item text]
        set includes [dict get $deck includes]
        set netlists ""
        if {[llength $includes] == 1} {
            set netlists " on netlist [lindex $includes 0]"
        } elseif {[llength $includes] > 1} {
            set netlists " on netlists [join $includes {, }]"
        }
        lappend pool(errors) "$name: $reason$netlists: $detail (log in $keep)"
        incr pool(failed)
    }
    incr pool(points) [dict get $item points]
    lappend pool(free) $worker
    incr pool(done)
    progress
}

# the first line of the output that names an error, else its last line
proc yards::runner::evidence {output} {
    set last "no output"
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp -nocase {\merror} $line]} {
            return $line
        }
        if {$line ne ""} {
            set last $line
        }
    }
    return $last
}

# one line for every tenth of the pass's points, or of its decks when they print no points.
# The last tenth waits for the last deck, so a pass prints at most ten lines after its first
proc yards::runner::progress {} {
    variable pool
    set finished [expr {$pool(done) == $pool(total)}]
    set part $pool(done)
    set whole $pool(total)
    if {$pool(points,total) > 0} {
        set part $pool(points)
        set whole $pool(points,total)
    }
    set fraction [expr {double($part) / $whole}]
    set tenth [expr {$finished ? 10 : min(9, 10 * $part / $whole)}]
    if {$tenth <= $pool(tenth)} {
        return
    }
    set pool(tenth) $tenth
    set elapsed [expr {([clock milliseconds] - $pool(start)) / 1000.0}]
    set parts {}
    if {$pool(points,total) > 0} {
        lappend parts "$pool(points) of $pool(points,total) points"
    }
    lappend parts "$pool(done) of $pool(total) decks"
    if {$pool(failed) > 0} {
        lappend parts "$pool(failed) failed"
    }
    lappend parts "[expr {round($elapsed)}] s elapsed"
    if {!$finished && $fraction > 0} {
        lappend parts "about [expr {round($elapsed * (1 - $fraction) / $fraction)}] s left"
    }
    yards::log "$pool(label): [join $parts {, }]"
}
