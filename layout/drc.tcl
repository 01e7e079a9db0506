set root [file normalize [file dirname [info script]]/..]
# The cell as drawn: read back from GDS, every cap_cmim plate also counts as unrelated to its MIM.
load $root/build/layout/renpilot_core.mag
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
