# Extract a row cell's frame from the GDS that DRC and the KLayout deck
# read (its own Magic process): Magic reads the GDS back, the ports take
# the description's order (WSD_PORTS), and the netlist is flat.
#   WSD_GDS      the frame's GDS          WSD_TOP   its top cell
#   WSD_PORTS    the ports in order        WSD_EXTRACT lvs | pex (as extract.tcl)
# Writes WSD_TOP_<mode>.spice in the current folder.
set gds $::env(WSD_GDS)
set top $::env(WSD_TOP)
set mode $::env(WSD_EXTRACT)
set ports $::env(WSD_PORTS)
gds read $gds
load $top
select top cell
# Port numbers from the GDS pin shapes come in reading order: first out of
# the way, then 1..N in the description's order. A port the layout lacks
# stops here.
set i 0
foreach p $ports {
    incr i
    if {[catch {port $p index [expr {1000 + $i}]} msg]} {
        puts stderr "extract_gds: $top has no port $p ($msg)"
        quit -noprompt
        exit 1
    }
}
set i 0
foreach p $ports { incr i; port $p index $i }
source [file join [file dirname [info script]] write_spice.tcl]
wsd_write_spice $top $mode
quit -noprompt
