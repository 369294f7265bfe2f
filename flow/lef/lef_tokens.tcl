# The LEF token reader shared by the LEF checks (check_lef_pins.tcl,
# check_row_lef.tcl): comments dropped, ';' a token of its own. The
# sourcing script defines `fail MSG` (exit 1) and sets the global `path`.
#   lef_tokens TEXT   read TEXT; then peek / take walk the tokens

proc lef_tokens {text} {
    global toks ntok pos
    set toks {}
    foreach line [split $text \n] {
        regsub {#.*$} $line {} line
        regsub -all {;} $line { ; } line
        lappend toks {*}[regexp -all -inline {\S+} $line]
    }
    set ntok [llength $toks]
    set pos 0
}
proc peek {} { global toks pos; return [lindex $toks $pos] }
proc take {} {
    global toks pos ntok path
    if {$pos >= $ntok} { fail "unexpected end of file in $path" }
    set t [lindex $toks $pos]
    incr pos
    return $t
}
