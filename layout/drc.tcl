# Magic DRC of build/layout/core.gds with the full rule set; writes the errors to drc.txt.
gds readonly true
gds read build/layout/core.gds
load core
select top cell
drc style drc(full)
drc euclidean on
drc check
drc catchup
set count [drc list count total]
set out [open build/layout/drc.txt w]
foreach {why boxes} [drc listall why] {
    foreach box $boxes {
        puts $out "$why: [join [lmap v $box {expr {$v * [cif scale out]}}] { }]"
    }
}
close $out
puts "drc_errors = $count"
quit -noprompt
