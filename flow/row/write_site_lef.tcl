# The SITE of the dense rows as LEF, written from the row template
# (config/row_template.tcl; whetstone-div specification, §3), for OpenROAD
# to read after the kit's tech LEF. Committed as lib/wsd_site.lef; `make
# row-site` checks that it equals what this writes.
#
#   tclsh flow/row/write_site_lef.tcl > lib/wsd_site.lef

source [file join [file dirname [file normalize [info script]]] .. .. config row_template.tcl]

set w [format %.3f [::wsd::row::value site_width]]
set h [format %.3f [::wsd::row::value height]]
puts "# SITE of whetstone-div's dense rows, written by flow/row/write_site_lef.tcl"
puts "# from config/row_template.tcl (whetstone-div specification, \u00a73)."
puts "VERSION 5.7 ;"
puts "BUSBITCHARS \"\[\]\" ;"
puts "DIVIDERCHAR \"/\" ;"
puts ""
set site $::wsd::row::site_name
puts "SITE $site"
puts "  CLASS CORE ;"
puts "  SYMMETRY Y ;"
puts "  SIZE $w BY $h ;"
puts "END $site"
puts ""
puts "END LIBRARY"
