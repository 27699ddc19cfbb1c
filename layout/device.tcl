# Makes one device cell (GDS, geometry, .mag) for the build, from the environment:
#   NX and LE: an npn13G2 from the kit's PCell;
#   RPPD=w1p00_l5p86: an rppd from Magic's generator (w and l in um, p for the point);
#   HVNMOS=w10p00_l1p50_nf58: an sg13_hv_nmos row from Magic's generator (w a finger, l, fingers).
lappend auto_path [file join [pwd] lib]
package require peaklatch
if {[info exists env(RPPD)]} {
    if {![regexp {^w([0-9]+)p([0-9]+)_l([0-9]+)p([0-9]+)$} $env(RPPD) -> wi wf li lf]} {
        error "layout/device.tcl: RPPD=$env(RPPD) is not of the form w1p00_l5p86"
    }
    pl::rppd $wi.$wf $li.$lf
} elseif {[info exists env(HVNMOS)]} {
    if {![regexp {^w([0-9]+)p([0-9]+)_l([0-9]+)p([0-9]+)_nf([0-9]+)$} $env(HVNMOS) -> wi wf li lf nf]} {
        error "layout/device.tcl: HVNMOS=$env(HVNMOS) is not of the form w10p00_l1p50_nf58"
    }
    pl::hvnmos $wi.$wf $li.$lf $nf
} else {
    pl::npn $env(NX) $env(LE)
}
quit -noprompt
