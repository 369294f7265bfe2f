# Draw one cell from its generator and save it as CELL.mag in the current
# folder. Run as: magic -dnull -noconsole -rcfile <kit magicrc> flow/magic/draw_cell.tcl
# with env WSD_ROOT (project root), WSD_CELL (cell name) and optional
# WSD_PARAMS (a Tcl list of key value overrides).
set root $::env(WSD_ROOT)
set cell $::env(WSD_CELL)
source $root/flow/magic/rules.tcl
source $root/flow/magic/paint.tcl
source $root/cells/$cell/layout.tcl
set params [expr {[info exists ::env(WSD_PARAMS)] ? $::env(WSD_PARAMS) : {}}]
load $cell -silent
snap internal
if {[catch {set size [${cell}::draw {*}$params]} msg]} {
    puts stderr "draw_cell: $cell: $msg"
    quit -noprompt
    exit 1
}
select top cell
puts "draw_cell: $cell size $size"
save $cell
quit -noprompt
