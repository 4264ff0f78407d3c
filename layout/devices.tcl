# Draws each distinct device of the cell with the kit's generators, one GDS each.
# Run by make: magic -dnull -noconsole -rcfile <kit magicrc> layout/devices.tcl
# with DRAMUL_DEVICES naming the parameter file that `dramul device-params` wrote.

if {![info exists env(DRAMUL_DEVICES)] || ![file exists $env(DRAMUL_DEVICES)]} {
    puts stderr "devices.tcl: DRAMUL_DEVICES must name the device parameter file"
    exit 1
}
source $env(DRAMUL_DEVICES)
set out_dir [file dirname $env(DRAMUL_DEVICES)]

proc draw_nfet {params} {
    set p [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
    dict set p w [dict get $params w]
    dict set p l [dict get $params l]
    dict set p nf 1
    dict set p guard 1
    sky130::sky130_fd_pr__nfet_g5v0d10v5_draw $p
}

proc draw_resistor {params} {
    set width [dict get $params w]
    set variant [string map {. p} [format %.2f $width]]
    set p [sky130::sky130_fd_pr__res_xhigh_po_${variant}_defaults]
    dict set p l [dict get $params l]
    dict set p guard 0
    sky130::sky130_fd_pr__res_xhigh_po_${variant}_draw $p
}

foreach {name params} $device_list {
    load $name -force
    switch [dict get $params kind] {
        nfet { draw_nfet $params }
        resistor { draw_resistor $params }
        default {
            puts stderr "devices.tcl: $name has unknown kind [dict get $params kind]"
            exit 1
        }
    }

    # write beside the target and rename, so a failed run leaves no partial GDS
    set target [file join $out_dir $name.gds]
    gds write $target.partial
    file rename -force $target.partial $target
    puts "wrote $target"
}
quit -noprompt
