proc leaf::unknown_layer_defaults {} {
    return {}
}

proc leaf::unknown_layer_check {parameters} {
}

proc leaf::unknown_layer_draw {parameters} {
    rect m3 0 0 1 1
    rect metal9 0 0 1 1
}
