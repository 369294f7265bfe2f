# wsd_decap_8 layout generator (Magic Tcl), whetstone-div specification, §3.
# Seven sites (the width of the kit's decap of the same name) of the
# cross-coupled MOS capacitor of wsd_decap_4, drawn by
# ::wsd::rowdraw::decap (flow/magic/row.tcl): no gate on a rail. Four
# fingers of 0.34 um per device, the most that fit, since the corner
# frequency falls as 1/L^2 (at eight sites one 2.99 um gate gave 65.7 fF
# at 10 MHz but 5.8 fF at 1 GHz at typ, four 0.46 um fingers 43.7 fF and
# 39.9 fF).

namespace eval wsd_decap_8 {
    variable fingers 4  ;# the most that fit (L >= 0.30 um holds both cut rows)
}

proc wsd_decap_8::draw {p} {
    set r [::wsd::rowdraw::decap 7 $::wsd_decap_8::fingers]
    puts "wsd_decap_8: devices W n [dict get $r wn] p [dict get $r wp], L [dict get $r l] (um)"
    return [dict remove $r wn wp l]
}
