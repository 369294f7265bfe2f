# Installs a cell's regenerated table (build/<cell>/default/sim/table.md)
# as cells/<cell>/table.md when anything but its date differs, so that a
# run that changes no figure leaves the committed table, and its date of
# the run that made the figures, as it is (two make runs leave git clean).
#
#   tclsh flow/sim/install_table.tcl NEW.md CELL_TABLE.md
# Exit 0 when installed or already equal; 1 when NEW.md is missing or has
# no date line (it would be installed blind).

proc body {text} {
    # The one line that carries the date: "Command: `...`; table written YYYY-MM-DD (UTC)."
    regsub -line {^(Command: .*; table written )\d{4}-\d{2}-\d{2}( \(UTC\)\.)$} $text {\1DATE\2} out
    return $out
}
if {$argc != 2} { puts stderr "usage: tclsh flow/sim/install_table.tcl NEW.md CELL_TABLE.md"; exit 2 }
lassign $argv new old
if {![file readable $new]} { puts stderr "install_table: FAIL: $new missing"; exit 1 }
set f [open $new r]; set n [read $f]; close $f
if {[body $n] eq $n} { puts stderr "install_table: FAIL: $new has no dated Command line"; exit 1 }
set o ""
if {[file readable $old]} { set f [open $old r]; set o [read $f]; close $f }
if {[body $o] eq [body $n]} {
    puts "install_table: $old unchanged (only the date would differ)"
} else {
    file copy -force $new $old
    puts "install_table: wrote $old"
}
