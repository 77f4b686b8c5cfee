proc leaf::script_error_defaults {} {
    return {}
}

proc leaf::script_error_check {parameters} {
}

proc leaf::script_error_draw {parameters} {
    rect m3 0 0 1
}
