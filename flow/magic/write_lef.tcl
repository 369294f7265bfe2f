# Write the library LEF of CELL.mag as CELL.lef in the current folder
# (whetstone-div specification, §8.5). -hide: each pin is the shape its label
# covers and everything else is one obstruction per layer, so a block user
# sees only the pins it may reach. The cell's origin is drawn at (0,0).
set cell $::env(WSD_CELL)
load $cell -silent
select top cell
lef write ${cell}.lef -hide
quit -noprompt
