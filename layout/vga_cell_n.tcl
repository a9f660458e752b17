# vga_cell_n layout

# Device sizes in um, W and L per device as in the schematic
array set W {
    input 64  tail 8  bias_tail 8  sink 5  cm_sink 1.5  bias_g 2
    r1 1  r2 0.84  cm_diode 1
    fold 8  bias_fold 8  bias_e 1  cascode 4  cm_tail 4  cm_pair 8
}
array set L {
    input 4  tail 16  bias_tail 16  sink 16  cm_sink 8  bias_g 8
    r1 10  r2 3  cm_diode 8
    fold 20  bias_fold 20  bias_e 20  cascode 1  cm_tail 8  cm_pair 1
}

# Each input device is two units of two fingers
set input_finger_w [expr {$W(input) / 4.0}]

set ports {VDD VSS INP INN OUTP OUTN vg1n vg1nx vg2a vg2ax vcm vbn vbp cm_out cm_ctl r1cm}
set inner_labels {r2m sa sb}

set out_dir build/layout
if {[info exists env(LAYOUT_OUT)]} {set out_dir $env(LAYOUT_OUT)}

# Drawing pitches in um
set unit_gap 0.6
set row_gap 1.4
set band_gap 3.0
set ring_margin 1.0
set track_pitch 0.8
set track_width 0.4
set stub_width 0.3
set trunk_pitch 0.8
set trunk_width 0.4

units internal
snap internal
set scale [expr {round(1.0 / [magic::i2u 1])}]
load vga_cell_n
catch {cellname delete "(UNNAMED)"}
tech unlock *

proc internal {value} {
    return [expr {round($value * $::scale)}]
}

proc at_box {x0 y0 x1 y1} {
    box values [internal $x0] [internal $y0] [internal $x1] [internal $y1]
}

proc rect {layer x0 y0 x1 y1} {
    at_box $x0 $y0 $x1 $y1
    paint $layer
}

# Draw a via of the kit's minimum size centred on x y
proc via {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    at_box [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::via${level}_draw
}

# Place one unit: a kit MOSFET of nf fingers sharing diffusion
# nets lists the diffusion strips from left to right, "-" for an inner node of a series pair.
# The offsets are the generator's for 1.8 V devices: diffusion reaches 0.29 past a gate, a
# strip's contact centre sits 0.145 from the gate, and the poly contact's top lies 0.165
# above the contact centre.
proc unit {name type w l nets gate x y} {
    global units pins
    set nf [expr {[llength $nets] - 1}]
    set device [dict get {n sky130::sky130_fd_pr__nfet_01v8 p sky130::sky130_fd_pr__pfet_01v8} $type]
    set gate_pitch [dict get {n 0.275 p 0.32} $type]
    set cell [magic::gencell_makecell $device w $w l $l nf $nf m 1 guard 0 \
        topc 1 botc 0 full_metal 1 viasrc 100 viadrn 100 viagate 100]

    # Find the diffusion's offset from the cell origin
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    select cell
    set top [magic::i2u [lindex [box values] 3]]
    delete
    set dy [expr {$y - ($top - 0.165 - $gate_pitch - $w)}]
    set pitch [expr {$l + 0.29}]
    set width [expr {$nf * $pitch + 0.29}]
    set ox [expr {$x + $width / 2.0}]
    box values [internal $ox] [internal $dy] [internal $ox] [internal $dy]
    getcell $cell child 0 0 parent [internal $ox] [internal $dy]
    identify $name

    # Record the terminals
    set mid [expr {$y + $w / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $nets $k]
        if {$net ne "-"} {
            lappend pins [list $net [expr {$x + 0.145 + $k * $pitch}] $mid]
        }
    }
    set gate_y [expr {$y + $w + $gate_pitch}]
    set first [expr {$x + 0.29 + $l / 2.0}]
    set last [expr {$first + ($nf - 1) * $pitch}]
    if {$nf > 1} {
        rect m1 [expr {$first - $l / 2.0 + 0.02}] [expr {$gate_y - 0.115}] \
            [expr {$last + $l / 2.0 - 0.02}] [expr {$gate_y + 0.115}]
    }
    lappend pins [list $gate $first $gate_y]
    dict set units $name [list $type $x $y [expr {$x + $width}] [expr {$gate_y + 0.165}]]
    return [expr {$x + $width}]
}

# Place a row of units from x, diffusion bottoms at y, with tracks above their bottoms
# Each terminal gets a metal2 stub to its net's metal3 track; extra nets get a track with
# no stub so that a ring can reach them. Returns the top of the row.
proc row {specs x y {extra {}}} {
    global pins tracks unit_gap track_pitch track_width stub_width
    set pins {}
    set top $y
    foreach spec $specs {
        lassign $spec name type w l nets gate
        if {$name eq "gap"} {
            set x [expr {$x + $type}]
            continue
        }
        set x [expr {[unit $name $type $w $l $nets $gate $x $y] + $unit_gap}]
        set top [expr {max($top, [lindex [dict get $::units $name] 4])}]
    }

    # Give each net a track, in order of first use
    set nets {}
    foreach pin $pins {
        set net [lindex $pin 0]
        if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
    }
    foreach net $extra {
        if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
    }
    set track_y {}
    set index 0
    foreach net $nets {
        dict set track_y $net [expr {$y + 0.3 + $index * $track_pitch}]
        incr index
    }

    # Drop a stub from every terminal to its track
    foreach pin $pins {
        lassign $pin net px py
        set ty [dict get $track_y $net]
        via 1 $px $py
        rect m2 [expr {$px - $stub_width / 2}] [expr {min($py, $ty) - 0.19}] \
            [expr {$px + $stub_width / 2}] [expr {max($py, $ty) + 0.19}]
        via 2 $px $ty
        dict lappend tracks "$net $ty" $px
    }
    foreach net $extra {
        set ty [dict get $track_y $net]
        if {![dict exists $tracks "$net $ty"]} {dict set tracks "$net $ty" {}}
    }
    set last [expr {$y + 0.3 + ($index - 1) * $track_pitch + $track_width}]
    return [expr {max($top, $last)}]
}

# Draw a tap ring around a band of rows, over the named units or, for "*", every device the
# tap suits in the band. The ring's metal1 meets each track of its net where the track
# crosses the ring's right side.
proc ring {net kind names y0 y1} {
    global units ring_margin
    set x0 1e9
    set x1 -1e9
    dict for {name box} $units {
        lassign $box type left bottom right top
        if {$names eq "*" ? ($type ne $kind && $bottom >= $y0 && $bottom < $y1) \
                : ($name in $names)} {
            set x0 [expr {min($x0, $left)}]
            set x1 [expr {max($x1, $right)}]
        }
    }
    set x0 [expr {$x0 - $ring_margin}]
    set x1 [expr {$x1 + $ring_margin}]
    set y0 [expr {$y0 - $ring_margin}]
    set y1 [expr {$y1 + $ring_margin}]
    draw_ring $kind $x0 $y0 $x1 $y1
    set diffusion [dict get {p {psd psc} n {nsd nsc}} $kind]
    foreach strip $::strips {
        if {$strip > $y0 && $strip < $y1} {
            rect [lindex $diffusion 0] $x0 [expr {$strip - 0.085}] $x1 [expr {$strip + 0.085}]
            rect li $x0 [expr {$strip - 0.085}] $x1 [expr {$strip + 0.085}]
            rect [lindex $diffusion 1] [expr {$x0 + 0.5}] [expr {$strip - 0.085}] \
                [expr {$x1 - 0.5}] [expr {$strip + 0.085}]
        }
    }
    connect_ring $net $x1 $y0 $y1
    return [list $x0 $y0 $x1 $y1]
}

# Leave a gap above a row with a tap strip in it, so that no diffusion is far from a tap
proc next_row {y} {
    lappend ::strips [expr {$y + $::row_gap / 2.0}]
    return [expr {$y + $::row_gap}]
}

proc draw_ring {kind x0 y0 x1 y1} {
    set tap [dict get {p {psd psc pwell} n {nsd nsc nwell}} $kind]
    set parameters [dict merge $sky130::ruleset [dict create \
        plus_diff_type [lindex $tap 0] plus_contact_type [lindex $tap 1] \
        sub_type [lindex $tap 2] viagb 0 viagt 0 viagl 100 viagr 100]]
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    at_box $cx $cy $cx $cy
    sky130::guard_ring [expr {$x1 - $x0}] [expr {$y1 - $y0}] $parameters
}

proc connect_ring {net x y0 y1} {
    global tracks
    foreach key [dict keys $tracks] {
        lassign $key track_net ty
        if {$track_net eq $net && $ty > $y0 && $ty < $y1} {
            via 1 $x $ty
            via 2 $x $ty
            dict lappend tracks $key $x
        }
    }
}

set units {}
set tracks {}
set strips {}

# Unit lists for the rows
proc nmos {name size nets gate} {
    return [list $name n $::W($size) $::L($size) $nets $gate]
}
proc pmos {name size nets gate} {
    return [list $name p $::W($size) $::L($size) $nets $gate]
}
proc input {name side} {
    set net [dict get {A {sa fa sa INP} B {sb fb sb INN}} $side]
    return [list $name n $::input_finger_w $::L(input) [lrange $net 0 2] [lindex $net 3]]
}
proc input_dummy {name} {
    return [list $name n $::input_finger_w $::L(input) {VSS VSS} VSS]
}

# R2 in an isolated p-well on deep n-well, body at vcm, each half four fingers in series,
# with the common-mode sense pairs beside it, each pair in an n-well at its own tail
set dnwell_clearance 9.0
set pair_gap 4.0
set band_bottom 0
set y [row [list \
    [nmos DR2L r2 {vcm vcm} vcm] \
    [nmos MR2A r2 {OUTP - - - r2m} vg2a] \
    [nmos MR2AX r2 {OUTP - - - r2mx} vg2ax] \
    [nmos MR2BX r2 {r2mx - - - OUTN} vg2ax] \
    [nmos MR2B r2 {r2m - - - OUTN} vg2a] \
    [nmos DR2R r2 {vcm vcm} vcm] \
    [list gap $dnwell_clearance] \
    [pmos MCA1 cm_pair {cmx cta} OUTP] \
    [pmos MCA2 cm_pair {cta cm_out} vcm] \
    [list gap $pair_gap] \
    [pmos MCB2 cm_pair {cm_out ctb} vcm] \
    [pmos MCB1 cm_pair {ctb cmx} OUTN]] 0 $band_bottom {VDD}]
lassign [ring vcm p * $band_bottom $y] x0 y0 x1 y1
set collar 1.6
set nx0 [expr {$x0 - $collar}]
set ny0 [expr {$y0 - $collar}]
set nx1 [expr {$x1 + $collar}]
set ny1 [expr {$y1 + $collar}]
draw_ring n $nx0 $ny0 $nx1 $ny1
connect_ring VDD $nx1 $ny0 $ny1
rect nwell [expr {$nx0 - 0.8}] [expr {$ny0 - 0.8}] [expr {$nx1 + 0.8}] [expr {$ny1 + 0.8}]
rect pwell [expr {$nx0 + 0.8}] [expr {$ny0 + 0.8}] [expr {$nx1 - 0.8}] [expr {$ny1 - 0.8}]
rect dnwell [expr {$nx0 - 0.3}] [expr {$ny0 - 0.3}] [expr {$nx1 + 0.3}] [expr {$ny1 + 0.3}]
ring cta n {MCA1 MCA2} $band_bottom $y
set right [lindex [ring ctb n {MCB2 MCB1} $band_bottom $y] 2]
set y [expr {$ny1 + 0.8 + $band_gap + $ring_margin}]

# NMOS in the substrate: bias and sinks, tails with the fold bias, input quad with R1, diodes
# The sinks sit at the right end, which keeps the output tracks short. The four fold-bias units
# stand at both ends of the two tail rows, so their centroid is the tails' own.
set band_bottom $y
set y [row [list \
    [nmos MBG bias_g {VSS vbpc1} vbn] \
    [nmos MKP sink {VSS - OUTP} vbn] \
    [nmos MSP cm_sink {VSS - OUTP} cm_ctl] \
    [nmos MSN cm_sink {OUTN - VSS} cm_ctl] \
    [nmos MKN sink {OUTN - VSS} vbn]] 0 $y]
set y [row [list \
    [nmos MBF0 bias_tail {VSS - vbpf} vbn] \
    [nmos MT0A tail {VSS - sa} vbn] \
    [nmos MT0B tail {VSS - sb} vbn] \
    [nmos MT1B tail {sb - VSS} vbn] \
    [nmos MT1A tail {sa - VSS} vbn] \
    [nmos MBF2 bias_tail {vbpf - VSS} vbn]] 0 [next_row $y]]
set y [row [list \
    [nmos MBF1 bias_tail {VSS - vbpf} vbn] \
    [nmos MT2B tail {VSS - sb} vbn] \
    [nmos MT2A tail {VSS - sa} vbn] \
    [nmos MT3A tail {sa - VSS} vbn] \
    [nmos MT3B tail {sb - VSS} vbn] \
    [nmos MBF3 bias_tail {vbpf - VSS} vbn]] 0 [next_row $y]]
set y [row [list \
    [input_dummy DQ0L] [input M1A0a A] [input M1B0a B] [input M1B1a B] [input M1A1a A] \
    [input_dummy DQ0R] \
    [list gap $unit_gap] \
    [nmos DR1L r1 {VSS VSS} VSS] \
    [nmos MR1A r1 {sa r1cm} vg1n] \
    [nmos MR1XA r1 {sa r1cm} vg1nx] \
    [nmos MR1XB r1 {r1cm sb} vg1nx] \
    [nmos MR1B r1 {r1cm sb} vg1n] \
    [nmos DR1R r1 {VSS VSS} VSS]] 0 [next_row $y]]
set y [row [list \
    [input_dummy DQ1L] [input M1B0b B] [input M1A0b A] [input M1A1b A] [input M1B1b B] \
    [input_dummy DQ1R] \
    [list gap $unit_gap] \
    [nmos MCD0 cm_diode {VSS cm_out} cm_out] \
    [nmos MCX0 cm_diode {VSS cmx} cmx] \
    [nmos MCX1 cm_diode {cmx VSS} cmx] \
    [nmos MCD1 cm_diode {cm_out VSS} cm_out]] 0 [next_row $y]]
set outer [ring VSS p * $band_bottom $y]
set right [expr {max($right, [lindex $outer 2])}]
set y [expr {[lindex $outer 3] + $band_gap + $ring_margin}]

# PMOS in the supply well: folding sources interleaved A/B, the four bias stacks among them,
# one in the middle of each of the first two rows and two in the third
set band_bottom $y
set y [row [list \
    [pmos MF0A fold {VDD - fa} vbpf] \
    [pmos MF0B fold {VDD - fb} vbpf] \
    [pmos MBD0 bias_fold {VDD - vbpf} vbpf] \
    [pmos MF1B fold {fb - VDD} vbpf] \
    [pmos MF1A fold {fa - VDD} vbpf]] 0 $y]
set y [row [list \
    [pmos MF2B fold {VDD - fb} vbpf] \
    [pmos MF2A fold {VDD - fa} vbpf] \
    [pmos MBD1 bias_fold {vbpf - VDD} vbpf] \
    [pmos MF3A fold {fa - VDD} vbpf] \
    [pmos MF3B fold {fb - VDD} vbpf]] 0 [next_row $y]]
set y [row [list \
    [pmos MF4A fold {VDD - fa} vbpf] \
    [pmos MBD2 bias_fold {VDD - vbpf} vbpf] \
    [pmos MBD3 bias_fold {vbpf - VDD} vbpf] \
    [pmos MF4B fold {fb - VDD} vbpf] \
    [pmos MBE bias_e {VDD vbpc1} vbpc1] \
    [pmos MCA cascode {fa OUTN} vbpc1] \
    [pmos MCB cascode {fb OUTP} vbpc1] \
    [pmos MCTA cm_tail {VDD cta} vbp] \
    [pmos MCTB cm_tail {ctb VDD} vbp]] 0 [next_row $y]]
set well [ring VDD n * $band_bottom $y]
set right [expr {max($right, [lindex $well 2])}]

# Join the tracks of each net with a metal4 trunk right of the bands
# The output trunks come first, nearest the bands, because their load sets the first cell's pole.
set trunk_nets {}
foreach key [dict keys $tracks] {
    dict lappend track_rows [lindex $key 0] [lindex $key 1]
}
foreach net [concat OUTP OUTN $ports [dict keys $track_rows]] {
    if {[lsearch -exact $trunk_nets $net] >= 0} continue
    if {[lsearch -exact $ports $net] >= 0 || [llength [dict get $track_rows $net]] > 1} {
        lappend trunk_nets $net
    }
}
set trunk_x {}
set x [expr {$right + 1.5}]
foreach net $trunk_nets {
    dict set trunk_x $net $x
    set x [expr {$x + $trunk_pitch}]
}

dict for {key xs} $tracks {
    lassign $key net ty
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    if {[dict exists $trunk_x $net]} {
        set x1 [expr {[dict get $trunk_x $net] + 0.26}]
        via 3 [dict get $trunk_x $net] $ty
    }
    rect m3 $x0 [expr {$ty - $track_width / 2}] $x1 [expr {$ty + $track_width / 2}]
}
dict for {net x} $trunk_x {
    set ys [dict get $track_rows $net]
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set y1 [expr {max([tcl::mathfunc::max {*}$ys] + 0.2, $y0 + 1.0)}]
    rect m4 [expr {$x - $trunk_width / 2}] $y0 [expr {$x + $trunk_width / 2}] $y1
}

# Label the ports in order on their trunks, and the probed inner nets
set index 1
foreach net $ports {
    set x [dict get $trunk_x $net]
    set ty [tcl::mathfunc::max {*}[dict get $track_rows $net]]
    at_box [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x + 0.2}] [expr {$ty + 0.2}]
    label $net c metal4
    port make $index
    incr index
}
foreach net $inner_labels {
    set ty [lindex [dict get $track_rows $net] 0]
    if {[dict exists $trunk_x $net]} {
        set x [dict get $trunk_x $net]
        at_box [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x + 0.2}] [expr {$ty + 0.2}]
        label $net c metal4
    } else {
        set xs [dict get $tracks "$net $ty"]
        set x [tcl::mathfunc::min {*}$xs]
        at_box $x [expr {$ty - 0.2}] [expr {$x + 0.4}] [expr {$ty + 0.2}]
        label $net c metal3
    }
}

# Write the cell, then check a flattened copy, where every device sees its taps
select top cell
lassign [box values] x0 y0 x1 y1
set size [format "%.1f um x %.1f um" [magic::i2u [expr {$x1 - $x0}]] [magic::i2u [expr {$y1 - $y0}]]]
file mkdir $out_dir
cd $out_dir
writeall force
gds write vga_cell_n.gds
puts "vga_cell_n: wrote $out_dir/vga_cell_n.mag and vga_cell_n.gds, $size"

flatten vga_cell_n_flat
load vga_cell_n_flat
select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc listall count total]
foreach {why boxes} [drc listall why] {
    puts "vga_cell_n: [llength $boxes] x $why"
}
puts "vga_cell_n: Magic DRC errors: $errors"
quit -noprompt
