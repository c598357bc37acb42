# Checked load of one .mag cell

# Magic reports a missing, truncated or malformed .mag but then makes an empty
# cell of that name and carries on, so the file is checked here first.
proc load_checked {mag} {
    if {![file isfile $mag]} {
        error "no such .mag file: $mag"
    }
    set handle [open $mag r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[lindex $lines 0] ne "magic" || [lindex $lines end] ne "<< end >>"} {
        error "$mag is not a complete .mag file"
    }
    set name [file rootname [file tail $mag]]

    # load by path
    load [file normalize $mag]
    if {[cellname list self] ne $name} {
        error "loaded [cellname list self], expected $name"
    }
    select top cell
    lassign [box values] left bottom right top
    if {$right - $left <= 1 || $top - $bottom <= 1} {
        error "cell $name has no paint after loading $mag"
    }
    return $name
}
