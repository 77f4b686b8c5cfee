# paint and label helpers, coordinates in microns

proc layer_known {layer} {
    # magic only prints a message for an unknown layer, so check it first
    if {[tech layers $layer] eq ""} {
        error "unknown layer '$layer'"
    }
}

proc rect {layer x0 y0 x1 y1} {
    layer_known $layer
    foreach value [list $x0 $y0 $x1 $y1] {
        if {![string is double -strict $value]} {
            error "bad coordinate '$value' for $layer"
        }
    }
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "empty rectangle $x0 $y0 $x1 $y1 on $layer"
    }
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}
