# ------------------------------------------------------------------
# ota.tcl  Layout of the folded-cascode OTA
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] rows.tcl]

# ------------------------------------------------------------------
# Devices and floorplan
# ------------------------------------------------------------------

set groups {in tail psrc pcas ncas nmir nref nbias pref pbias pcasb ncasb}

# name   kind  group  drain  gate   source
set device_table {
    MN0    nfet  tail   t      ibias  vss
    MP1    pfet  psrc   f1     vbp    vdd
    MP2    pfet  psrc   f2     vbp    vdd
    MP3    pfet  pcas   x1     vbpc   f1
    MP4    pfet  pcas   out    vbpc   f2
    MN3    nfet  ncas   x1     vbnc   y1
    MN4    nfet  ncas   out    vbnc   y2
    MN5    nfet  nmir   y1     x1     vss
    MN6    nfet  nmir   y2     x1     vss
    MNB0   nfet  nref   ibias  ibias  vss
    MNB1   nfet  nbias  vbp    ibias  vss
    MPB0   pfet  pref   vbp    vbp    vdd
    MNB2   nfet  nbias  vbpc   ibias  vss
    MPB1   pfet  pcasb  vbpc   vbpc   vdd
    MPB2   pfet  pbias  vbnc   vbp    vdd
    MNB3   nfet  ncasb  vbnc   vbnc   vss
}

# rows from the bottom; "pair" is the input pair with its dummies
set row_table {
    pair
    {MNB1 MNB0 MN0 MNB2}
    {MNB3 MN3 MN4 MN5 MN6}
    {MPB1 MP3 MP4}
    {MPB2 MPB0 MP1 MP2}
}

# mirror pairs swap places in every second row of a split row
set mirror_pairs {MP1 MP2 MP3 MP4 MN3 MN4 MN5 MN6}
set split_max    4
set aspect_free  2.0    ;# aspect ratio that the row splitting does not penalise

set port_order  {vdd vss ibias inp inn out}
set right_nets  {inn inp out}
# inn, the summing node, takes the outermost track of the bottom channel
set edge_nets   {inn}

# ------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------

proc read_parameters {} {
    if {![info exists ::env(OTA_PARAMS)]} {
        error "OTA_PARAMS is not set"
    }
    set path $::env(OTA_PARAMS)
    if {![file readable $path]} {
        error "parameter file $path can't be read"
    }
    namespace eval ::params [list source $path]

    foreach group $::groups {
        foreach key {w l nf} {
            if {![info exists ::params::ota_${group}_$key]} {
                error "$path sets no ota_${group}_$key"
            }
            set value [set ::params::ota_${group}_$key]
            if {![string is double -strict $value] || $value <= 0} {
                error "ota_${group}_$key is not a positive number: $value"
            }
            set size($key) $value
        }
        if {![string is integer -strict $size(nf)]} {
            error "ota_${group}_nf is not an integer: $size(nf)"
        }
        set finger [expr {$size(w) / $size(nf)}]
        set hundredths [expr {round($finger * 100)}]
        if {abs($finger * 100 - $hundredths) > 1e-6} {
            error "ota_$group: w/nf = $finger um is no multiple of 0.01 um"
        }
        if {$hundredths < round($::finger_min * 100)} {
            error "ota_$group: w/nf = $finger um is below $::finger_min um"
        }
        if {abs($size(l) / $::grid - round($size(l) / $::grid)) > 1e-6} {
            error "ota_$group: l = $size(l) um is off the $::grid um grid"
        }
        if {$size(l) < $::length_min} {
            error "ota_$group: l = $size(l) um is below $::length_min um"
        }
        set ::sizes($group) [list [expr {$hundredths / 100.0}] [on_grid $size(l)] $size(nf)]
    }
}

# ------------------------------------------------------------------
# Drawn devices
# ------------------------------------------------------------------

proc add_device {name kind group fingers drain gate source} {
    lassign $::sizes($group) finger length
    new_device $name $kind $finger $length $fingers $drain $gate $source
}

# fingers that row r of k gets
proc share {fingers r k} {
    return [expr {$fingers / $k + ($r < $fingers % $k ? 1 : 0)}]
}

# Input pair: one finger a unit, ABBA in the first row and BAAB in the next,
# with a dummy at each end of every row
proc pair_rows {k} {
    set fingers [lindex $::sizes(in) 2]
    set count(MN1) 0
    set count(MN2) 0
    set dummies 0
    set rows {}
    for {set r 0} {$r < $k} {incr r} {
        if {$r % 2} {
            lassign {MN2 MN1} outer inner
        } else {
            lassign {MN1 MN2} outer inner
        }
        add_device DUMMY_[incr dummies] nfet in 1 vss vss vss
        set names [list DUMMY_$dummies]
        for {set i 0} {$i < 2 * [share $fingers $r $k]} {incr i} {
            set device [expr {($i % 4 == 0 || $i % 4 == 3) ? $outer : $inner}]
            set name ${device}_[incr count($device)]
            if {$device eq "MN1"} {
                add_device $name nfet in 1 f1 inp t
            } else {
                add_device $name nfet in 1 f2 inn t
            }
            lappend names $name
        }
        add_device DUMMY_[incr dummies] nfet in 1 vss vss vss
        lappend names DUMMY_$dummies
        lappend rows $names
    }
    return $rows
}

# A row split in k shares out every device's fingers; mirror pairs swap
# places in every second row.
proc split_rows {entry k} {
    set rows {}
    for {set r 0} {$r < $k} {incr r} {
        set names {}
        foreach name $entry {
            lassign $::table($name) kind group drain gate source
            set fingers [share [lindex $::sizes($group) 2] $r $k]
            if {$fingers == 0} continue
            set instance [expr {$k == 1 ? $name : "${name}_[expr {$r + 1}]"}]
            add_device $instance $kind $group $fingers $drain $gate $source
            lappend names $instance
        }
        if {$r % 2} {
            foreach {a b} $::mirror_pairs {
                set i [lsearch -exact $names ${a}_[expr {$r + 1}]]
                set j [lsearch -exact $names ${b}_[expr {$r + 1}]]
                if {$i >= 0 && $j >= 0} {
                    set names [lreplace [lreplace $names $i $i [lindex $names $j]] $j $j [lindex $names $i]]
                }
            }
        }
        lappend rows $names
    }
    return $rows
}

proc split_limit {entry} {
    if {$entry eq "pair"} {
        return [expr {min([lindex $::sizes(in) 2], $::split_max)}]
    }
    set most 1
    foreach name $entry {
        set most [expr {max($most, [lindex $::sizes([lindex $::table($name) 1]) 2])}]
    }
    return [expr {min($most, $::split_max)}]
}

proc build_rows {splits} {
    set ::rows {}
    foreach entry $::row_table k $splits {
        set physical [expr {$entry eq "pair" ? [pair_rows $k] : [split_rows $entry $k]}]
        foreach names $physical {
            set kinds {}
            foreach name $names {
                lappend kinds [dict get $::device($name) kind]
            }
            if {[llength [lsort -unique $kinds]] != 1} {
                error "row {$names} mixes nfet and pfet"
            }
            lappend ::rows [dict create kind [lindex $kinds 0] devices $names]
        }
    }
}

# Row splitting
# ------------------------------------------------------------------

proc plan {splits} {
    reset_plan
    build_rows $splits
    return [route_rows]
}

proc cost {size} {
    lassign $size width height
    set aspect [expr {max($width, $height) / min($width, $height)}]
    return [expr {$width * $height * max(1.0, $aspect / $::aspect_free)}]
}

# Wide rows are split in two or more. Each candidate width limit sets the
# least split of every row that meets it, and the cheapest plan is kept.
proc choose_splits {} {
    set limits {}
    foreach entry $::row_table {
        lappend limits [split_limit $entry]
    }
    set widths {}
    foreach entry $::row_table limit $limits {
        set row_widths {}
        for {set k 1} {$k <= $limit} {incr k} {
            set physical [expr {$entry eq "pair" ? [pair_rows $k] : [split_rows $entry $k]}]
            set widest 0.0
            foreach names $physical {
                set widest [expr {max($widest, [row_width [dict create devices $names]])}]
            }
            lappend row_widths $widest
        }
        lappend widths $row_widths
    }
    set floor 0.0
    foreach row_widths $widths {
        set floor [expr {max($floor, [lindex $row_widths end])}]
    }
    set best {}
    foreach target [lsort -real -unique [concat {*}$widths]] {
        if {$target < $floor} continue
        set splits {}
        foreach row_widths $widths {
            set k 1
            while {[lindex $row_widths [expr {$k - 1}]] > $target} {incr k}
            lappend splits $k
        }
        set price [cost [plan $splits]]
        if {$best eq {} || $price < [lindex $best 0]} {
            set best [list $price $splits]
        }
    }
    return [lindex $best 1]
}

# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

proc main {} {
    set ::vias {}
    read_parameters
    foreach {name kind group drain gate source} $::device_table {
        set ::table($name) [list $kind $group $drain $gate $source]
    }

    # plan, then plan again with the lower-left corner at the origin
    set splits [choose_splits]
    plan $splits
    lassign [corner] left bottom
    set ::origin_x [expr {-$left}]
    set ::origin_y [expr {-$bottom}]
    plan $splits
    puts "ota: rows split [join $splits]"

    draw_cell ota
}

if {[catch main message]} {
    puts stderr "Error: ota.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt

