# Drawing helpers shared by the primitives. Coordinates in um.

# Snap a value to the 5 nm grid (rounding to nearest).
proc pl::snap {v} {
    variable grid
    return [format %.3f [expr {round($v / $grid) * $grid}]]
}

# A primitive's named parameters: the defaults (a dict of -name value) overridden by the call's
# arguments; a name not among the defaults stops the procedure `who` with one line.
proc pl::options {who defaults arglist} {
    if {[llength $arglist] % 2} { error "$who: parameters come as -name value pairs" }
    foreach {k v} $arglist {
        if {![dict exists $defaults $k]} { error "$who: unknown parameter $k" }
        dict set defaults $k $v
    }
    return $defaults
}

# Set Magic's box to a rectangle given in um.
proc pl::setbox {x1 y1 x2 y2} {
    foreach v {x1 y1 x2 y2} { set $v [pl::snap [set $v]] }
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "pl::setbox: empty rectangle $x1 $y1 $x2 $y2"
    }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

# Paint one Magic layer over a rectangle.
proc pl::rect {layer x1 y1 x2 y2} {
    pl::setbox $x1 $y1 $x2 $y2
    paint $layer
}

# Snap a point that shapes are drawn symmetric about to the 5 nm grid, once: to the nearest grid
# point, and a point half way between two (the centre of a wire an odd number of 5 nm steps wide
# whose edges are on the grid) to the one farther from zero, as round() does for an exact half.
# The millionth of a step settles a half that floating point left just under or over it, so the
# result does not depend on how the caller summed the value.
proc pl::snap_centre {v} {
    variable grid
    set s [expr {$v / $grid}]
    return [format %.3f [expr {round($s + ($s < 0 ? -1e-6 : 1e-6)) * $grid}]]
}

# A via of one cut (Via1, Via2 or Via3) centred at x y, with metal below and above enclosing it
# by via_enc_end in x and y (so the two-side end rule holds either way). The pads alone are
# smaller than the minimum metal areas (M1.d, Mn.d): the caller's wires on both layers supply them.
# The centre is snapped once (pl::snap_centre) and the cut area and both pads are drawn about it
# with half sizes on the grid, so each keeps its size wherever the centre falls. Snapping each
# edge apart, a centre 2.5 nm off the grid (a bus of an odd number of 5 nm steps) could lose 5 nm
# of the cut area, which then held no via (Magic cuts one only in via + 2 via_border), or of a
# pad (via_enc_end less 5 nm on one side) (issue 22).
proc pl::via {kind x y} {
    variable grid
    set h [expr {[pl::r via] / 2.0 + [pl::r via_border]}]
    set e [expr {[pl::r via] / 2.0 + [pl::r via_enc_end]}]
    foreach v [list $h $e] {
        if {abs($v / $grid - round($v / $grid)) > 1e-6} {
            error "pl::via: half size $v is not on the 5 nm grid"
        }
    }
    switch -- $kind {
        via1 { set lo m1; set hi m2 }
        via2 { set lo m2; set hi m3 }
        via3 { set lo m3; set hi m4 }
        default { error "pl::via: unknown via kind $kind" }
    }
    set x [pl::snap_centre $x]
    set y [pl::snap_centre $y]
    pl::rect $lo [expr {$x - $e}] [expr {$y - $e}] [expr {$x + $e}] [expr {$y + $e}]
    pl::rect $hi [expr {$x - $e}] [expr {$y - $e}] [expr {$x + $e}] [expr {$y + $e}]
    pl::rect $kind [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# A port (pin): a label on metal in the top cell, made a port (Magic writes the pin shape, purpose 2,
# and the text, purpose 25). index fixes the port order.
proc pl::pin {name layer x1 y1 x2 y2 index} {
    variable curpins
    pl::setbox $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    dict set curpins $name [list $layer $x1 $y1 $x2 $y2 $index]
}

# Start a new cell: create it (discarding any earlier one of that name) and load it.
proc pl::newcell {name} {
    variable curpins
    set curpins [dict create]
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        cellname delete $name
    }
    cellname create $name
    load $name
    box values 0 0 0 0
}

# Write the loaded cell as build/layout/NAME.mag and build/gds/NAME.gds, and its pins and drawn
# extent (bbox, um, given by the primitive) as build/layout/NAME.info.tcl, which pl::usecell reads
# when a later cell places this one. Only this cell's .mag is written: its subcells have their own
# (a device's is written where the device is made), so parallel builds never write one file twice.
proc pl::writecell {name {bbox {}}} {
    variable builddir
    variable curpins
    variable cellinfo
    dict set cellinfo $name [dict create pins $curpins bbox $bbox]
    set dir [file normalize [file join $builddir layout]]
    file mkdir $dir [file join $builddir gds]
    select top cell
    gds write [file join $builddir gds $name.gds]
    cellname filepath $name $dir
    save
    set f [open [file join $dir $name.info.tcl] w]
    puts $f "# written by pl::writecell (lib/peaklatch/util.tcl) with $name"
    puts $f [list dict set ::pl::cellinfo $name [dict get $cellinfo $name]]
    close $f
    return $name
}

# Place a cell that an earlier run drew: read its GDS as it was written (gds readonly, so the
# signed-off shapes are placed unchanged) and its pins and extent.
proc pl::usecell {name} {
    variable builddir
    set gds [file join $builddir gds $name.gds]
    set info [file join $builddir layout $name.info.tcl]
    foreach f [list $gds $info] {
        if {![file exists $f]} { error "pl::usecell: $f is missing; build $name first" }
    }
    source $info
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        set here [cellname list self]
        gds readonly true
        gds read $gds
        if {$here ne "" && $here ne "(UNNAMED)"} { load $here }
    }
    return $name
}

# Info on a cell drawn in this session: pl::cellget NAME pins|bbox
proc pl::cellget {name key} {
    variable cellinfo
    return [dict get $cellinfo $name $key]
}

# Label a placed cell's pins again in the current cell, moved by dx dy (ports must be in the top cell).
proc pl::repin {cell dx dy} {
    dict for {pin spec} [pl::cellget $cell pins] {
        lassign $spec layer x1 y1 x2 y2 index
        pl::pin $pin $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}] $index
    }
}

# Format a length for a cell name: 0.9 -> 0p90, 0.605 -> 0p605 (two decimals, three where the
# 5 nm grid needs them, so two lengths on the grid never share a tag).
proc pl::numtag {v} {
    set s [format %.3f $v]
    if {[string index $s end] eq "0"} { set s [string range $s 0 end-1] }
    return [string map {. p} $s]
}

# A whole-number parameter: returns it as an integer ("4.0" gives 4, so one drawing has one
# name), or stops the procedure `who` with one line when it is not a whole number >= min.
proc pl::whole {who key v {min 1}} {
    if {![string is double -strict $v] || $v != int($v) || $v < $min} {
        error "$who: $key $v must be a whole number >= $min"
    }
    return [expr {int($v)}]
}

# A length parameter that sets no device size (a wire's width or spacing, um): it must lie on the
# kit's 5 nm grid and be at least `least` (named by its rule `rule`), or `who` stops with one line.
proc pl::length {who key v least rule} {
    variable grid
    if {![string is double -strict $v] || $v < $least - 1e-9} {
        error "$who: $key $v is below $rule ($least)"
    }
    if {abs($v / $grid - round($v / $grid)) > 1e-6} {
        error "$who: $key $v is not on the 5 nm grid"
    }
    return $v
}

# The name tags of the parameters that change a cell's drawing but are not in its base name: for
# each key and tag in `tagged` ({-bus_w bw -bus_s bs}), "_<tag><length>" when the call's value
# (in the array named by `values`) differs from the procedure's default (in the dict `defaults`).
# So two calls that draw different cells never write the same files, and the default drawing
# keeps its short name (as _ng<n> does in the mirror's).
proc pl::nametags {defaults values tagged} {
    upvar 1 $values p
    set out ""
    foreach {key tag} $tagged {
        if {abs($p($key) - [dict get $defaults $key]) > 1e-9} {
            append out "_$tag[pl::numtag $p($key)]"
        }
    }
    return $out
}

# The side (A or B) of each of the 2n active positions of a matched pair's row, left to right.
# The first half follows the pattern (abab: A B A B ..; abba: A B B A A B B A ..), the second half
# is the first's mirror image with A and B exchanged, so A at position k is B at 2n-1-k and each
# side has the same neighbours, the end dummies included. abba is then common centroid, A B B A |
# B A A B for 4 units, and needs n a multiple of 4 (`who` stops with one line otherwise): for any
# other n this construction leaves the two centroids apart (n = 2 gives A B A B). The plain
# A B B A A B B A, common centroid too, puts A beside both dummies.
proc pl::pair_sides {who n pattern} {
    if {$pattern ni {abab abba}} { error "$who: -pattern is abab or abba" }
    if {$pattern eq "abba" && $n % 4} {
        error "$who: abba needs units a multiple of 4 (common centroid with the sides mirror images)"
    }
    set side {}
    for {set k 0} {$k < $n} {incr k} {
        if {$pattern eq "abab"} {
            lappend side [expr {$k % 2 ? "B" : "A"}]
        } else {
            lappend side [expr {($k % 4 == 0 || $k % 4 == 3) ? "A" : "B"}]
        }
    }
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        lappend side [expr {[lindex $side $k] eq "A" ? "B" : "A"}]
    }
    return $side
}
