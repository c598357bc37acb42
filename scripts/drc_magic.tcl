# Magic full DRC of one GDS cell
set gds [lindex $argv end-1]
set top [lindex $argv end]
drc off
gds readonly true
gds read $gds
load $top
select top cell
drc style drc(full)
drc euclidean on
drc check
drc catchup
set count [drc list count total]
puts "DRCCOUNT $count"
foreach {why boxes} [drc listall why] {
    foreach box $boxes {
        set b {}
        foreach v $box { lappend b [expr {$v * 0.005}] }
        puts "DRCERR $why :: $b"
    }
}
quit -noprompt
