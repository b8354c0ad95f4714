proc ermine::tank_check {params} {
    set p [ermine::parse tank $params {gap 70.0 clearance 30.0} {spiral dc_block c_ab} {gap clearance}]
    foreach key {gap clearance} {
        set value [dict get $p $key]
        if {![ermine::on_grid $value 0.01]} {
            error "tank: $key $value um is off the 10 nm grid"
        }
    }
    dict set p spiral [ermine::spiral_check [dict get $p spiral]]
    dict set p dc_block [ermine::cap_array_check [dict get $p dc_block]]
    dict set p c_ab [ermine::cap_array_check [dict get $p c_ab]]

    set outer [ermine::spiral_outer [dict get $p spiral]]
    set keepout [dict get $p spiral keepout]
    set gap [dict get $p gap]
    if {$gap < $outer / 4.0 - 1e-9} {
        error "tank: gap $gap um is under a quarter of the spirals' [format %.2f $outer] um"
    }
    if {$gap <= 2 * $keepout} {
        error "tank: gap $gap um must exceed twice the keep-out of [format %.2f $keepout] um, or the IND markers would merge"
    }
    if {[dict get $p clearance] < 10.0} {
        error "tank: clearance [dict get $p clearance] um is under 10 um"
    }
    return $p
}

# a landing from TopMetal2 down to a TopMetal1 pad, its via area w by w
proc ermine::tank_topvia2 {x0 y0 side} {
    ermine::rect m6 $x0 $y0 [expr {$x0 + $side}] [expr {$y0 + $side}]
    ermine::rect m7 $x0 $y0 [expr {$x0 + $side}] [expr {$y0 + $side}]
    ermine::rect via6 $x0 $y0 [expr {$x0 + $side}] [expr {$y0 + $side}]
}

# Two spirals from A and from B to X, mirror images about the cell's axis,
# a DC block from X to VSS under them and C_AB between A and B below that.
# X joins the inner leads under the spirals and drops on the axis to the
# DC block's TopMetal1 strap. A and B run down the outer sides to C_AB,
# A onto its top plate strap and B onto its bottom plate. The substrate is
# tied by a p+ tap under the VSS strip, which runs along the DC block's
# bottom plate.
proc ermine::tank {params} {
    set p [ermine::tank_check $params]
    set top [cellname list self]
    set spiral_params [dict get $p spiral]
    set w_i [ermine::iu [dict get $spiral_params w]]

    # the parts, each in its own cell
    set parts {}
    foreach {part generator} {spiral spiral dc_block cap_array c_ab cap_array} {
        set name ${top}_$part
        cellname create $name
        load $name
        select top cell
        edit
        dict set parts $part [ermine::$generator [dict get $p $part]]
    }
    load $top
    select top cell
    edit
    set saved_units [units]
    units internal

    set spiral [dict get $parts spiral]
    lassign [lmap value [dict get $spiral bbox] {ermine::iu $value}] - - spiral_width spiral_height
    set keepout_i [ermine::iu [dict get $spiral_params keepout]]
    set ind_gap [expr {[ermine::iu [dict get $p gap]] - 2 * $keepout_i}]
    set axis [expr {$spiral_width + $ind_gap / 2}]
    set width [expr {2 * $spiral_width + $ind_gap}]
    set half_w [expr {$w_i / 2}]

    # C_AB at the bottom, centred on the axis
    lassign [lmap value [dict get $parts c_ab bbox] {ermine::iu $value}] - - cab_width cab_height
    set cab_x [expr {$axis - $cab_width / 2}]
    box values 0 0 0 0
    getcell ${top}_c_ab child 0 0 parent $cab_x 0
    set cab_unit [expr {$cab_x + 120 + [ermine::iu [dict get $p c_ab w]] / 2}]

    # A onto the top plate strap
    set a_pad_x [expr {$cab_unit - $half_w}]
    ermine::rect m6 $a_pad_x [expr {$cab_height - 200}] [expr {$a_pad_x + $w_i}] $cab_height
    ermine::tank_topvia2 $a_pad_x $cab_height $w_i
    set a_row [expr {$cab_height}]

    # B onto the bottom plate, through TopVia1 under its lower half
    set b_pad_x [expr {$cab_x + $cab_width + 400}]
    ermine::rect m5 [expr {$cab_x + $cab_width - 200}] 0 [expr {$b_pad_x + $w_i}] $w_i
    ermine::rect m6 $b_pad_x 0 [expr {$b_pad_x + $w_i}] $w_i
    ermine::rect via5 [expr {$b_pad_x + 70}] 70 [expr {$b_pad_x + $w_i - 70}] [expr {$w_i - 70}]
    ermine::tank_topvia2 $b_pad_x $w_i $w_i
    set b_row $w_i

    # VSS strip on the DC block's bottom plate, a tap and a via staircase under it
    set strip_y [expr {$cab_height + $w_i + 1000}]
    lassign [lmap value [dict get $parts dc_block bbox] {ermine::iu $value}] - - block_width block_height
    set block_x [expr {$axis - $block_width / 2}]
    set block_y [expr {$strip_y + 400}]
    ermine::rect m5 $block_x $strip_y [expr {$block_x + $block_width}] $block_y
    ermine::rect psd [expr {$axis - 300}] $strip_y [expr {$axis + 300}] [expr {$strip_y + 100}]
    ermine::rect m1 [expr {$axis - 300}] $strip_y [expr {$axis + 300}] [expr {$strip_y + 100}]
    ermine::rect psc [expr {$axis - 276}] [expr {$strip_y + 34}] [expr {$axis - 24}] [expr {$strip_y + 66}]
    foreach {metal x0 x1} [list m2 50 250 m3 150 350 m4 250 450] {
        ermine::rect $metal [expr {$axis + $x0}] $strip_y [expr {$axis + $x1}] [expr {$strip_y + 100}]
    }
    foreach {via x} {via1 100 via2 200 via3 300 via4 400} {
        ermine::rect $via [expr {$axis + $x - 20}] [expr {$strip_y + 30}] [expr {$axis + $x + 20}] [expr {$strip_y + 70}]
    }

    # DC block over the strip, X onto its top plate strap on the axis
    box values 0 0 0 0
    getcell ${top}_dc_block child 0 0 parent $block_x $block_y
    set block_top [expr {$block_y + $block_height}]
    ermine::rect m6 [expr {$axis - $half_w}] [expr {$block_top - 200}] [expr {$axis + $half_w}] $block_top
    ermine::tank_topvia2 [expr {$axis - $half_w}] $block_top $w_i

    # spirals, the right one mirrored, their keep-out clear of the DC block
    set clearance_i [ermine::iu [dict get $p clearance]]
    lassign [lmap value [dict get $spiral ind] {ermine::iu $value}] - ind_bottom
    set spiral_y [expr {$block_top + max($clearance_i, 3 * $w_i + 400) - $ind_bottom}]
    box values 0 0 0 0
    getcell ${top}_spiral child 0 0 parent 0 $spiral_y
    box values 0 0 0 0
    getcell ${top}_spiral h child 0 0 parent $width $spiral_y

    # outer leads A and B, inner leads X
    lassign [dict get $spiral terminals LA] - la_x0 la_y0
    lassign [dict get $spiral terminals LB] - lb_x0
    set la_x [ermine::iu $la_x0]
    set lb_x [ermine::iu $lb_x0]
    set stub_y [expr {$spiral_y + [ermine::iu $la_y0]}]
    set x_left $lb_x
    set x_right [expr {$width - $lb_x - $w_i}]
    set a_x $la_x
    set b_x [expr {$width - $la_x - $w_i}]

    # X bus under the stubs and its drop to the DC block
    ermine::rect m7 $x_left [expr {$stub_y - $w_i}] [expr {$x_right + $w_i}] [expr {$stub_y + $w_i}]
    ermine::rect m7 [expr {$axis - $half_w}] $block_top [expr {$axis + $half_w}] $stub_y
    box values [expr {$axis - $half_w}] [expr {$stub_y - $w_i}] [expr {$axis + $half_w}] $stub_y
    label X c metal7

    # A and B down the outer sides and in to C_AB
    ermine::rect m7 $a_x $a_row [expr {$a_x + $w_i}] [expr {$stub_y + $w_i}]
    ermine::rect m7 $a_x $a_row [expr {$a_pad_x + $w_i}] [expr {$a_row + $w_i}]
    ermine::rect m7 $b_x $b_row [expr {$b_x + $w_i}] [expr {$stub_y + $w_i}]
    ermine::rect m7 $b_pad_x $b_row [expr {$b_x + $w_i}] [expr {$b_row + $w_i}]

    set height [expr {$spiral_y + $spiral_height}]
    set port_y [expr {$a_row + 2 * $w_i}]
    set terminals [dict create \
        A [list metal7 $a_x $port_y [expr {$a_x + $w_i}] [expr {$port_y + $w_i}]] \
        B [list metal7 $b_x $port_y [expr {$b_x + $w_i}] [expr {$port_y + $w_i}]] \
        VSS [list metal5 $block_x $strip_y [expr {$block_x + 400}] $block_y]]
    dict for {net terminal} $terminals {
        ermine::pin $net {*}$terminal
    }

    # each spiral's marker and nets, for the own extraction
    lassign [lmap value [dict get $spiral ind] {ermine::iu $value}] ind_x0 ind_y0 ind_x1 ind_y1
    set left [lmap value [list $ind_x0 [expr {$ind_y0 + $spiral_y}] $ind_x1 [expr {$ind_y1 + $spiral_y}]] {ermine::um $value}]
    set right [lmap value [list [expr {$width - $ind_x1}] [expr {$ind_y0 + $spiral_y}] [expr {$width - $ind_x0}] [expr {$ind_y1 + $spiral_y}]] {ermine::um $value}]
    set spirals [list \
        [dict create params $spiral_params ind $left nets {A X VSS}] \
        [dict create params $spiral_params ind $right nets {B X VSS}]]

    units {*}$saved_units
    return [dict create bbox [list 0 0 [ermine::um $width] [ermine::um $height]] axis [ermine::um $axis] \
        terminals [ermine::to_um $terminals] ports {A B VSS} bulk VSS carriers {A B X} spirals $spirals \
        value [dict create spiral [dict get $spiral value] dc_block [dict get $parts dc_block value] \
                   c_ab [dict get $parts c_ab value]]]
}

proc ermine::tank_netlist {name params} {
    set p [ermine::tank_check $params]
    set spiral [dict get $p spiral]
    set text [ermine::cap_array_netlist ${name}_dc_block [dict get $p dc_block]]
    append text [ermine::cap_array_netlist ${name}_c_ab [dict get $p c_ab]]
    append text ".subckt $name A B VSS\n"
    append text "[ermine::spiral_line XL0 {A X VSS} $spiral]\n"
    append text "[ermine::spiral_line XL1 {B X VSS} $spiral]\n"
    append text "XDC X VSS ${name}_dc_block\n"
    append text "XCAB A B ${name}_c_ab\n"
    append text ".ends $name\n"
    return $text
}
