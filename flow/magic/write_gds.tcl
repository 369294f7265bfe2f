# Write CELL.mag to CELL_magic.gds in the current folder (its own Magic
# process: a second `gds write` in one session was seen to drop the rppd).
# Mask hints that a generator stored as wsd_maskhints_<LAYER> (a row cell's
# pSD band, flow/magic/row.tcl) become MASKHINTS_<LAYER>, which the kit's
# GDS output ORs into that layer; Magic does not save MASKHINTS_ in a .mag.
set cell $::env(WSD_CELL)
load $cell -silent
select top cell
units internal
foreach item [property] {
    set name [lindex $item 0]  ;# [property] lists {name value} pairs
    if {[regexp {^wsd_maskhints_(.+)$} $name -> layer]} {
        property MASKHINTS_$layer [property $name]
    }
}
gds write ${cell}_magic.gds
quit -noprompt
