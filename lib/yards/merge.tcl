namespace eval yards::merge {
    variable marker "/* parts merged by make lib, each with its SHA-256; the folder is relative to this file"
}

proc yards::merge::hash {path} {
    return [yards::runner::file_digest $path]
}

# header.lib and the cell files of one folder, by name under the parts folder
proc yards::merge::parts {folder cells} {
    set result {}
    set header [file join $folder header.lib]
    if {[file isfile $header]} {
        dict set result header.lib $header
    }
    foreach path [lsort [glob -nocomplain -types f -directory [file join $folder $cells] *.lib]] {
        dict set result $cells/[file tail $path] $path
    }
    return $result
}

# header, cell groups and a closing brace, under the list of the parts
proc yards::merge::write {folder cells library} {
    variable marker
    if {![file isfile [file join $folder header.lib]]} {
        yards::fail "no [file join $folder header.lib]: run yards::write_lvf first"
    }
    if {$cells eq "" || [llength [file split $cells]] != 1 || $cells in {. ..}} {
        yards::fail "cell folder '$cells' must be one folder name under $folder"
    }
    set parts [parts $folder $cells]
    if {[dict size $parts] < 2} {
        yards::fail "no cell file in [file join $folder $cells]"
    }
    set where [yards::relative_path $folder [file dirname [file normalize $library]]]
    if {[string first */ $where] >= 0 || [regexp {[\x00-\x1f]} $where]} {
        yards::fail "the parts folder $where cannot stand in a Liberty comment"
    }

    set lines [list $marker "   folder $where"]
    set body ""
    dict for {name path} $parts {
        lappend lines "   $name [hash $path]"
        append body [yards::read_file $path]
    }
    lappend lines "*/"
    yards::write_file $library "[join $lines \n]\n$body\}\n"
    return $library
}

# the list at the top of a merged library: folder and the hash of every part,
# empty when the library has none
proc yards::merge::listing {library} {
    variable marker
    set text [yards::read_file $library]
    if {[string first $marker $text] != 0} {
        if {[string first $marker $text] > 0} {
            yards::fail "$library holds its list of parts below the top"
        }
        return ""
    }
    set end [string first */ $text [string length $marker]]
    if {$end < 0} {
        yards::fail "$library: the list of parts is not closed"
    }
    set lines [split [string range $text 0 [expr {$end - 1}]] \n]
    if {[lindex $lines 0] ne $marker} {
        yards::fail "$library line 1 is not the first line of a list of parts: '[lindex $lines 0]'"
    }
    set folder ""
    set hashes {}
    set cells {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^   folder (\S.*)$} $line -> name]} {
            if {$folder ne "" || [dict size $hashes]} {
                yards::fail "$library line $number: the folder must be named once, first"
            }
            set folder $name
        } elseif {[regexp {^   (\S+) ([0-9a-f]{64})$} $line -> name digest] && $folder ne ""
                && ($name eq "header.lib" || [regexp {^([^/]+)/[^/]+\.lib$} $name -> cell])
                && ![dict exists $hashes $name]} {
            dict set hashes $name $digest
            if {$name ne "header.lib"} {
                lappend cells $cell
            }
        } else {
            yards::fail "$library line $number is not a part of the list (folder, then a name and its SHA-256 a line): '$line'"
        }
    }
    if {![dict exists $hashes header.lib]} {
        yards::fail "$library lists no header.lib among its parts"
    }
    set cells [lsort -unique $cells]
    if {[llength $cells] != 1} {
        yards::fail "$library lists cell files from [llength $cells] folders, not one"
    }
    set body [string range $text [expr {$end + 2}] end]
    if {[string index $body 0] eq "\n"} {
        set body [string range $body 1 end]
    }
    return [dict create folder $folder cells [lindex $cells 0] hashes $hashes body $body]
}

# A library is refused only when the parts folder that its list names exists and differs.
# With no list, or with the folder absent (a copy such as the committed release), it stands alone.
proc yards::merge::check {library} {
    if {![file readable $library]} {
        yards::fail "cannot read $library"
    }
    set list [listing $library]
    if {$list eq ""} {
        return "no list of parts, taken as it stands"
    }
    set folder [file normalize [file join [file dirname [file normalize $library]] [dict get $list folder]]]
    if {![file isdirectory $folder]} {
        return "its parts folder [dict get $list folder] is not beside it, taken as it stands"
    }
    set listed [dict get $list hashes]
    set present [parts $folder [dict get $list cells]]
    set problems {}
    dict for {name digest} $listed {
        if {![dict exists $present $name]} {
            lappend problems "[file join $folder $name] is missing"
        } elseif {[hash [dict get $present $name]] ne $digest} {
            lappend problems "[file join $folder $name] differs from the one merged"
        }
    }
    dict for {name path} $present {
        if {![dict exists $listed $name]} {
            lappend problems "$path is not in it"
        }
    }
    if {[llength $problems]} {
        yards::fail "$library is not the merge of its parts: [join $problems {, }]. Run make lib"
    }
    set merged ""
    dict for {name path} $present {
        append merged [yards::read_file $path]
    }
    if {[dict get $list body] ne "$merged\}\n"} {
        yards::fail "$library was edited after make lib: its text is not the merge of its unchanged parts in [dict get $list folder]"
    }
    set count [expr {[dict size $listed] - 1}]
    return "the merge of header.lib and $count cell [expr {$count == 1 ? "file" : "files"}] in [dict get $list folder], unchanged"
}
