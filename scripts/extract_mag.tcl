# Magic LVS netlist of one .mag cell

# read arguments
set mag [lindex $argv end-1]
set spice [lindex $argv end]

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
    set spice [file normalize $spice]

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

    # extract beside the netlist
    set folder [file dirname $spice]
    file mkdir $folder
    extract path $folder
    extract all

    # write the netlist
    file delete -force $spice
    # Point ext2spice at the folder, because it looks beside the .mag by default
    # and writes nothing when it finds no .ext there.
    ext2spice lvs
    ext2spice -p $folder -o $spice
    if {![file isfile $spice]} {
        error "Magic wrote no $spice"
    }
} message]} {
    puts stderr "extract_mag: $message"
    exit 1
}
puts "extract_mag: wrote $spice"
exit 0
