package ifneeded diotile::sizing 0.1 [list apply {{dir} {
    foreach part {description response sections search output mim quantise quantise_output} {
        uplevel #0 [list source [file join $dir $part.tcl]]
    }
    package provide diotile::sizing 0.1
}} $dir]
