namespace eval yards::runner {
    variable model_hash ""
    variable version_line ""
    variable pool
    array set pool {}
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
# system's sha256sum takes the text on its standard input
proc yards::runner::key {deck} {
    set material "deck\n[dict get $deck text]\n"
    foreach path [dict get $deck includes] {
        append material "file $path\n[yards::read_file $path]\n"
    }
    append material "models [model_hash]\n"
    append material "style $::yards::state(style) tolerance $::yards::state(tolerance)\n"
    append material "simulator [version_line]\n"
    return [digest $material]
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
            set point $id
            dict set results $point {}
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
        results [json::write object {*}$entries]]
    yards::write_file $path $text
}

# run decks in at most N ngspice processes, one run folder per worker
proc yards::runner::run {decks args} {
    variable pool
    set options [yards::options {-jobs 0 -launcher "" -cache 1 -label decks} $args]
    set jobs [yards::jobs [dict get $options -jobs]]
    set cacheDir [yards::build_dir cache]
    set results [dict create]
    set queue {}
    foreach deck $decks {
        set key [key $deck]
        set cachePath [file join $cacheDir [string range $key 0 1] $key.json]
        if {[dict get $options -cache] && [file exists $cachePath]} {
            dict set results [dict get $deck name] [cache_read $cachePath]
            continue
        }
        lappend queue [list $deck $cachePath]
    }
    set total [llength $queue]
    if {$total == 0} {
        return $results
    }
    yards::log "[dict get $options -label]: $total to run, [expr {[llength $decks] - $total}] cached, $jobs workers"

    array unset pool
    set pool(queue) $queue
    set pool(running) 0
    set pool(done) 0
    set pool(total) $total
    set pool(step) [expr {max(1, $total / 10)}]
    set pool(errors) {}
    set pool(results) {}
    set pool(serial) 0
    set pool(launcher) [dict get $options -launcher]
    set pool(label) [dict get $options -label]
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

proc yards::runner::start_next {} {
    variable pool
    set pool(queue) [lassign $pool(queue) item]
    set pool(free) [lassign $pool(free) worker]
    lassign $item deck cachePath
    launch $deck $cachePath $worker 0
}

proc yards::runner::launch {deck cachePath worker attempt} {
    variable pool
    set folder [yards::build_dir run worker$worker]
    file mkdir $folder
    yards::write_file [file join $folder .spiceinit] \
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    yards::write_file [file join $folder deck.sp] [dict get $deck text]
    set command [list {*}$pool(launcher) ngspice -b deck.sp]
    set here [pwd]
    cd $folder
    set failed [catch {open |[list {*}$command 2>@1] r} channel]
    cd $here
    if {$failed} {
        lappend pool(errors) "[dict get $deck name]: cannot start ngspice: $channel"
        lappend pool(free) $worker
        return
    }
    fconfigure $channel -blocking 0 -buffering line
    set id [incr pool(serial)]
    set pool(output,$id) ""
    fileevent $channel readable [list ::yards::runner::collect $id $channel $deck $cachePath $worker $attempt]
    incr pool(running)
}

proc yards::runner::collect {id channel deck cachePath worker attempt} {
    variable pool
    append pool(output,$id) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set status 1
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ni {CHILDSTATUS CHILDKILLED}} {
            # stderr was merged, so a bare message is ngspice's own text, not a failed exit
            set status 0
        }
    }
    set output $pool(output,$id)
    unset pool(output,$id)
    set folder [yards::build_dir run worker$worker]
    yards::write_file [file join $folder deck.log] $output
    set name [dict get $deck name]
    if {$status != 0 || ![string match "*yards-deck-end*" $output]} {
        if {$attempt == 0} {
            yards::log "$name: ngspice ended abnormally, running it once more"
            launch $deck $cachePath $worker 1
            incr pool(running) -1
            return
        }
        set keep [yards::build_dir run failed $name.log]
        yards::write_file $keep $output
        lappend pool(errors) "$name: ngspice ended abnormally twice (log in $keep)"
    } else {
        set results [parse_output $output]
        cache_write $cachePath $deck $results
        lappend pool(results) $name $results
    }
    lappend pool(free) $worker
    incr pool(done)
    if {$pool(done) % $pool(step) == 0 || $pool(done) == $pool(total)} {
        yards::log "$pool(label): $pool(done) of $pool(total) done"
    }
    incr pool(running) -1
}
