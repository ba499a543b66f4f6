namespace eval yards::study {}

proc yards::study::median {values} {
    set count [llength $values]
    if {$count == 0} {
        yards::fail "median of no values"
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
}

# relative error of every entry of the sign-off's reference table, by cell and by table
proc yards::study::medians {path} {
    set byCell {}
    set byClass {}
    set every {}
    foreach entry [yards::shipped::read_reference $path] {
        set error [expr {abs([dict get $entry error])}]
        dict lappend byCell [yards::kit::short_name [dict get $entry cell]] $error
        dict lappend byClass [dict get $entry table] $error
        lappend every $error
    }
    set result [dict create overall [median $every] count [llength $every] cells {} classes {}]
    foreach cell [lsort [dict keys $byCell]] {
        dict set result cells $cell [median [dict get $byCell $cell]]
    }
    foreach class [lsort [dict keys $byClass]] {
        dict set result classes $class [median [dict get $byClass $class]]
    }
    return $result
}

# the commit a run starts from, marked when the work tree differs from it
proc yards::study::commit {} {
    set root [yards::home]
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        return "unknown (no git)"
    }
    if {![catch {exec git -C $root status --porcelain --untracked-files=no} changes] && [source_changes $changes] ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

# Changed files of a git status listing, less the committed libraries and reports that make qa
# itself writes before its later reports name the commit.
proc yards::study::source_changes {listing} {
    set changed {}
    foreach line [split $listing \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^.. (?:.* -> )?(\S+)$} $line -> path]} {
            yards::fail "cannot read the git status line '$line'"
        }
        if {![string match liberty/* $path] && ![string match reports/* $path]} {
            lappend changed $path
        }
    }
    return $changed
}

proc yards::study::report {figures styles corner commit {command "tclsh flows/study.tcl"} {config signoff/candidates_release.toml}} {
    set lines [list "Extraction style study at $corner" "" \
        "Made by: $command at commit $commit, with the sign-off's reference group" \
        "(signoff run $config --only reference) on the unpruned library of each style." \
        "Figures are median relative errors in percent against the kit's shipped tables, entry by entry." ""]
    set row [format "%-22s" "figure"]
    foreach style $styles {
        append row [format "%12s" "style $style"]
    }
    lappend lines $row
    set row [format "%-22s" "overall (sign-off)"]
    foreach style $styles {
        append row [format "%12.2f" [dict get $figures $style overall]]
    }
    lappend lines $row
    set row [format "%-22s" "entries compared"]
    foreach style $styles {
        append row [format "%12d" [dict get $figures $style entries count]]
    }
    lappend lines $row
    foreach part {cells classes} {
        set first [lindex $styles 0]
        foreach name [dict keys [dict get $figures $first entries $part]] {
            set row [format "%-22s" $name]
            foreach style $styles {
                if {[dict exists $figures $style entries $part $name]} {
                    append row [format "%12.2f" [dict get $figures $style entries $part $name]]
                } else {
                    append row [format "%12s" -]
                }
            }
            lappend lines $row
        }
    }
    lappend lines ""
    foreach style $styles {
        lappend lines "style $style sign-off line: [dict get $figures $style verdict]"
    }
    lappend lines ""
    foreach style $styles {
        set leftOut [dict get $figures $style left_out]
        if {[llength $leftOut] == 0} {
            lappend lines "style $style left out: none"
            continue
        }
        lappend lines "style $style left out, so its entries are not compared:"
        foreach entry $leftOut {
            lappend lines "  [dict get $entry group]: [dict get $entry reason]"
        }
    }
    return "[join $lines \n]\n"
}
