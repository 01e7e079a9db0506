set root [file normalize [file dirname [info script]]/..]
gds read $root/build/layout/renpilot_core.gds
load renpilot_core
select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
foreach {why places} [drc listall why] {
    puts "[llength $places] x $why"
    foreach place $places {puts "    at $place um"}
}
puts "magic drc errors: $errors"
quit -noprompt
