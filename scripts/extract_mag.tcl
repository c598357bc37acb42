# Magic LVS netlist of one .mag cell

# read arguments
set mag [lindex $argv end-1]
set spice [lindex $argv end]

source [file join [file dirname [file normalize [info script]]] load_mag.tcl]

# Stop with a nonzero status on any error, because Magic in batch mode
# otherwise reports a failed script and exits 0.
if {[catch {
    load_checked $mag
    set spice [file normalize $spice]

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
