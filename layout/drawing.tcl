# Coordinates are in um.
proc internal {um} {
    return [expr {int(round($um * 200))}]
}

proc place_box {x0 y0 x1 y1} {
    box values [internal $x0] [internal $y0] [internal $x1] [internal $y1]
}

proc paint_box {layer x0 y0 x1 y1} {
    place_box $x0 $y0 $x1 $y1
    paint $layer
}

proc contact {kind x0 y0 x1 y1} {
    place_box $x0 $y0 $x1 $y1
    sky130::${kind}_draw
}

proc generate {device overrides} {
    set parameters [dict merge [sky130::${device}_defaults] $overrides]
    set parameters [sky130::${device}_check $parameters]
    return [magic::gencell_makecell sky130::$device {*}$parameters]
}

# Via from metal1 to metal2 on a source or drain strip centred at x
proc strip_via {x y1 y2} {contact via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2}

# Metal2 column centred at x
proc m2_column {x y1 y2} {paint_box metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2}

# Lower left of the rotated fixed box at x0 y0
proc place_cell {cell name x0 y0 orientation} {
    place_box $x0 $y0 $x0 $y0
    getcell $cell $orientation
    identify $name
}

proc port_label {name layer x0 y0 x1 y1 index} {
    place_box $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}
