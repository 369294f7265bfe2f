# Write the library LEF of CELL.mag as CELL.lef in the current folder
# (whetstone-div specification, §8.5). -hide: each pin is the shape its label
# covers and everything else is one obstruction per layer, so a block user
# sees only the pins it may reach. The cell's origin is drawn at (0,0).
# Each pin's DIRECTION and USE come from its port's class and use, which
# the generator set from the cell's description (flow/magic/paint.tcl).
set cell $::env(WSD_CELL)
load $cell -silent
select top cell
lef write ${cell}.lef -hide
# Magic writes NOWIREEXTENSIONATPIN, a statement LEF 5.6 made obsolete,
# on which OpenROAD warns: the written file keeps every other line.
set f [open ${cell}.lef r]
set lines [split [read $f] \n]
close $f
set f [open ${cell}.lef w]
puts -nonewline $f [join [lsearch -all -inline -not -regexp $lines {^\s*NOWIREEXTENSIONATPIN\M}] \n]
close $f
quit -noprompt
