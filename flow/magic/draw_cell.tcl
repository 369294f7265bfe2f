# Draw one cell at a sizing from its generator and save it, with every
# sub-cell it draws, as .mag files in the current folder. Run as:
#   magic -dnull -noconsole -rcfile <kit magicrc> flow/magic/draw_cell.tcl
# with env WSD_ROOT (project root), WSD_CELL (cell name) and WSD_PARAMS (a
# Tcl list of key value overrides; the description validates them).
set root $::env(WSD_ROOT)
set cell $::env(WSD_CELL)
source $root/flow/cell/describe.tcl
source $root/flow/magic/rules.tcl
source $root/flow/magic/paint.tcl
source $root/flow/magic/row.tcl
set over [expr {[info exists ::env(WSD_PARAMS)] ? $::env(WSD_PARAMS) : {}}]
if {[catch {
    set params [::wsd::cell::params $cell $over]
    set size [::wsd::paint::draw_cell $cell $params]
} msg]} {
    puts stderr "draw_cell: $cell: $msg"
    puts stderr $::errorInfo  ;# into draw.log, where the generator failed
    quit -noprompt
    exit 1
}
puts "draw_cell: $cell size $size"
foreach c $::wsd::paint::drawn {
    load $c
    save $c
}
quit -noprompt
