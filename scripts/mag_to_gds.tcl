# Magic GDS of one .mag cell

# read arguments
set mag [lindex $argv end-1]
set gds [lindex $argv end]

# Stop with a nonzero status on any error, because Magic in batch mode
# otherwise reports a failed script and exits 0.
if {[catch {
    # Magic reports a missing, truncated or malformed .mag but then makes an empty
    # cell of that name and carries on, so the file is checked here first.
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

    # write GDS
    file delete -force $gds
    cif ostyle gdsii
    gds write [file normalize $gds]
    if {![file isfile $gds]} {
        error "Magic wrote no $gds"
    }
} message]} {
    puts stderr "mag_to_gds: $message"
    exit 1
}
puts "mag_to_gds: wrote $gds"
exit 0
