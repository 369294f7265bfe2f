# Write CELL.mag to CELL_magic.gds in the current folder (its own Magic
# process: a second `gds write` in one session was seen to drop the rppd).
set cell $::env(WSD_CELL)
load $cell -silent
select top cell
gds write ${cell}_magic.gds
quit -noprompt
