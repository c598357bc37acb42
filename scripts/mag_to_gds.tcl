# Magic GDS of one .mag cell

# read arguments
set mag [lindex $argv end-1]
set gds [lindex $argv end]

source [file join [file dirname [file normalize [info script]]] load_mag.tcl]

# Stop with a nonzero status on any error, because Magic in batch mode
# otherwise reports a failed script and exits 0.
if {[catch {
    load_checked $mag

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
