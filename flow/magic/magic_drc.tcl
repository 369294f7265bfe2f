# Magic's own DRC on CELL.mag (a quick look while drawing; not the sign-off
# gate, which is the kit's KLayout deck, whetstone-div specification, §8.1).
set cell $::env(WSD_CELL)
load $cell -silent
select top cell
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
puts "magic_drc: $cell errors $n"
foreach {why boxes} [drc listall why] {
    puts "magic_drc: [llength $boxes] x $why : [lrange $boxes 0 2]"
}
quit -noprompt
