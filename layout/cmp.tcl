# comparator core layout

# sense amplifier sizes (um)
set input_w 4.0
set input_l 0.5
set tail_w 4.0
set tail_l 0.15
set cross_n_w 2.0
set cross_n_l 0.5
set cross_p_w 2.0
set cross_p_l 1.0
set reset_w 1.0
set reset_l 0.5

# trim capacitor sizes (um)
set cap_l 0.9
set cap_unit_w 1.68
set cap_w(H) 0.84
set cap_w(0) 1.68
set cap_w(1) 3.36
set cap_w(2) 6.72
set cap_w(3) 13.44

# logic sizes (um), trim inverters and latch
set logic_n_w 0.42
set logic_n_l 0.15
set logic_p_w 0.42
set logic_p_l 0.15

# plate drivers (um), a NOR and an inverter for each capacitor
set plate_l 0.15
set plate_nor_n_w 0.42
set plate_nor_p_w 0.42
set plate_inverter_p_w 0.42
set plate_inverter_n_w(H) 0.42
set plate_inverter_n_w(0) 0.42
set plate_inverter_n_w(1) 0.42
set plate_inverter_n_w(2) 0.84
set plate_inverter_n_w(3) 1.68

# FIRE and its mirror, input inverter, NOR, buffer and driver (um)
set fire_l 0.15
set fire_in_n_w 0.42
set fire_in_p_w 1.0
set fire_nor_n_w 0.42
set fire_nor_p_w 0.84
set fire_buffer_n_w 0.42
set fire_buffer_p_w 0.84
set fire_driver_n_w 1.0
set fire_driver_p_w 2.0

# output and ports
set cell_name cmp
set out_dir build/layout
set ports {INP INN CLK T0 T1 T2 T3 T4 DONE BELOW FIRE VDD VSS}

# device models
set model(nlvt) sky130_fd_pr__nfet_01v8_lvt
set model(plvt) sky130_fd_pr__pfet_01v8_lvt
set model(n) sky130_fd_pr__nfet_01v8
set model(p) sky130_fd_pr__pfet_01v8
set model(nvt) sky130_fd_pr__nfet_03v3_nvt

# drawing rules (um)
set device_gap 0.6
set tap_size 0.6
set track_pitch 0.7
set band_gap 0.4
set trunk_pitch 0.8
set m1_stub 0.2
set m2_stub 0.2
set m3_width 0.33
set m4_width 0.3

# Keep the guard ring 2 um outside the caps row, the widest row inside it.
set ring_x 27.27

source [file join [file dirname [info script]] draw.tcl]

# input pair quad, tail and dummies
set half_w [expr {$input_w / 2.0}]
set quarter_w [expr {$tail_w / 4.0}]
set input_dummy [list dev - nlvt $half_w $input_l 1 VSS VSS VSS]
row quad_a n [list \
    {tap VSS} $input_dummy \
    [list dev m2a nlvt $half_w $input_l 1 XP INP TAIL] \
    [list dev m1a nlvt $quarter_w $tail_l 1 TAIL CLK VSS] \
    [list dev m1b nlvt $quarter_w $tail_l 1 VSS CLK TAIL] \
    [list dev m3a nlvt $half_w $input_l 1 TAIL INN XN] \
    $input_dummy {tap VSS}]
row quad_b n [list \
    {tap VSS} $input_dummy \
    [list dev m3b nlvt $half_w $input_l 1 XN INN TAIL] \
    [list dev m1c nlvt $quarter_w $tail_l 1 TAIL CLK VSS] \
    [list dev m1d nlvt $quarter_w $tail_l 1 VSS CLK TAIL] \
    [list dev m2b nlvt $half_w $input_l 1 TAIL INP XP] \
    $input_dummy {tap VSS}]

# cross-coupled NMOS with dummies
set cross_dummy [list dev - nlvt $cross_n_w $cross_n_l 1 VSS VSS VSS]
row cross_n n [list \
    {tap VSS} $cross_dummy \
    [list dev m4 nlvt $cross_n_w $cross_n_l 1 XP OUTP OUTN] \
    [list dev m5 nlvt $cross_n_w $cross_n_l 1 OUTP OUTN XN] \
    $cross_dummy {tap VSS}]

# cross-coupled PMOS and reset switches
row cross_p p [list \
    {tap VDD} \
    [list dev m10 p $reset_w $reset_l 1 VDD CLK XP] \
    [list dev m8 p $reset_w $reset_l 1 OUTN CLK VDD] \
    [list dev m6 plvt $cross_p_w $cross_p_l 1 VDD OUTP OUTN] \
    [list dev m7 plvt $cross_p_w $cross_p_l 1 OUTP OUTN VDD] \
    [list dev m9 p $reset_w $reset_l 1 VDD CLK OUTP] \
    [list dev m11 p $reset_w $reset_l 1 XN CLK VDD] \
    {tap VDD}]

# trim capacitors on the outputs, mirrored about the axis
proc cap_device {side bit gate} {
    global cap_w cap_unit_w cap_l
    set net C${side}${bit}
    set width $cap_w($bit)
    set fingers [expr {round($width / $cap_unit_w)}]
    if {$fingers >= 1 && abs($fingers * $cap_unit_w - $width) < 1e-6} {
        return [list dev x$net nvt $cap_unit_w $cap_l $fingers $net $gate $net]
    }
    return [list dev x$net nvt $width $cap_l 1 $net $gate $net]
}
set cap_dummy [list dev - nvt $cap_unit_w $cap_l 1 VSS VSS VSS]
set cap_row [list $cap_dummy]
foreach bit {3 2 1 0 H} {lappend cap_row [cap_device P $bit OUTN]}
foreach bit {H 0 1 2 3} {lappend cap_row [cap_device N $bit OUTP]}
lappend cap_row $cap_dummy
row caps thick $cap_row

# trim decoder, latch and FIRE
proc logic_pair {well} {
    global logic_n_w logic_n_l logic_p_w logic_p_l
    if {$well eq "n"} {
        return [list n $logic_n_w $logic_n_l VSS]
    }
    return [list p $logic_p_w $logic_p_l VDD]
}
# The plate of each capacitor is driven by an inverter from NOR(bit, side select)
proc plate_driver {well side bit} {
    global plate_l plate_nor_n_w plate_nor_p_w plate_inverter_p_w plate_inverter_n_w
    set select [expr {$side eq "P" ? "T4R" : "T4B"}]
    set enable [expr {$bit eq "H" ? "DONEB" : "T${bit}B"}]
    set stack S$side$bit
    set nor E$side$bit
    set plate C$side$bit
    if {$well eq "n"} {
        set elements [list \
            [list dev - n $plate_inverter_n_w($bit) $plate_l 1 $plate $nor VSS] \
            [list dev - n $plate_nor_n_w $plate_l 1 VSS $enable $nor] \
            [list dev - n $plate_nor_n_w $plate_l 1 $nor $select VSS]]
    } else {
        set elements [list \
            [list dev - p $plate_inverter_p_w $plate_l 1 $plate $nor VDD] \
            [list dev - p $plate_nor_p_w $plate_l 1 $nor $enable $stack] \
            [list dev - p $plate_nor_p_w $plate_l 1 $stack $select VDD]]
    }
    if {$side eq "P"} {
        return $elements
    }
    return [mirror_elements $elements]
}

proc mirror_elements {elements} {
    set mirrored {}
    foreach element [lreverse $elements] {
        lassign $element kind name type w l nf left gate right
        lappend mirrored [list $kind $name $type $w $l $nf $right $gate $left]
    }
    return $mirrored
}

# FIRE is NOR(OUTP, !OUTN) behind two inverters, and ABOVE mirrors it
proc fire_half {well side} {
    global fire_l fire_in_n_w fire_in_p_w fire_nor_n_w fire_nor_p_w
    global fire_buffer_n_w fire_buffer_p_w fire_driver_n_w fire_driver_p_w
    # each half inverts its own output for the other half, so that OUTP stays left and OUTN right
    if {$side eq "left"} {
        lassign {OUTP OUTNB OUTPB FS FIREX FIREB FIRE} near inverted own stack nor buffer out
    } else {
        lassign {OUTN OUTPB OUTNB AS ABOVEX ABOVEB ABOVE} near inverted own stack nor buffer out
    }
    if {$well eq "n"} {
        set elements [list \
            [list dev - n $fire_driver_n_w $fire_l 1 $out $buffer VSS] \
            [list dev - n $fire_buffer_n_w $fire_l 1 $buffer $nor VSS] \
            [list dev - n $fire_nor_n_w $fire_l 1 VSS $inverted $nor] \
            [list dev - n $fire_nor_n_w $fire_l 1 $nor $near VSS] \
            [list dev - n $fire_in_n_w $fire_l 1 $own $near VSS]]
    } else {
        set elements [list \
            [list dev - p $fire_driver_p_w $fire_l 1 $out $buffer VDD] \
            [list dev - p $fire_buffer_p_w $fire_l 1 $buffer $nor VDD] \
            [list dev - p $fire_nor_p_w $fire_l 1 $nor $near $stack] \
            [list dev - p $fire_nor_p_w $fire_l 1 $stack $inverted VDD] \
            [list dev - p $fire_in_p_w $fire_l 1 $own $near VDD]]
    }
    if {$side eq "left"} {
        return $elements
    }
    return [mirror_elements $elements]
}

proc logic_row {well} {
    lassign [logic_pair $well] type w l rail
    set inverters {}
    foreach {in out} {DONE DONEB DONEB DONER T0 T0B T0B T0R T1 T1B T1B T1R
                      T2 T2B T2B T2R T3 T3B T3B T3R T4 T4B T4B T4R} {
        lappend inverters [list dev - $type $w $l 1 $out $in $rail]
    }
    set tap [list tap $rail]

    # plate drivers of the P array
    set elements [list $tap]
    foreach bit {3 2 1 0 H} {
        lappend elements {*}[plate_driver $well P $bit]
    }
    lappend elements $tap

    # inverters, FIRE, latch and the mirror of FIRE
    lappend elements {*}[lrange $inverters 0 5] $tap
    lappend elements {*}[fire_half $well left]
    if {$well eq "n"} {
        lappend elements [list dev - $type $w $l 1 BELOW OUTP NS]
        lappend elements [list dev - $type $w $l 1 NS BELOWN VSS] $tap
        lappend elements [list dev - $type $w $l 1 VSS BELOW NR]
        lappend elements [list dev - $type $w $l 1 NR OUTN BELOWN]
    } else {
        lappend elements [list dev - $type $w $l 1 BELOW OUTP VDD]
        lappend elements [list dev - $type $w $l 1 VDD BELOWN BELOW] $tap
        lappend elements [list dev - $type $w $l 1 BELOWN BELOW VDD]
        lappend elements [list dev - $type $w $l 1 VDD OUTN BELOWN]
    }
    lappend elements {*}[fire_half $well right] $tap
    lappend elements {*}[lrange $inverters 6 end]
    lappend elements $tap

    # plate drivers of the N array
    foreach bit {H 0 1 2 3} {
        lappend elements {*}[plate_driver $well N $bit]
    }
    lappend elements $tap
    return $elements
}
row logic_n n [logic_row n] ring
row logic_p p [logic_row p]


# metal4 trunk slots, 0.8 um apart from the axis, mirror pairs first
set trunks {
    VSS {-32 32}
    VDD {-30 30}
    CLK {-1 1}
    TAIL 0
    XP -2 XN 2
    OUTN -4 OUTP 4
    INN -5 INP 5
    BELOW -6 BELOWN 6
    OUTNB -7 OUTPB 7
    FIREX -9 ABOVEX 9
    FIREB -11 ABOVEB 11
    FIRE -12 ABOVE 12
    CPH -20 CNH 20
    CP0 -24 CN0 24
    CP1 -28 CN1 28
    CP2 -33 CN2 33
    CP3 -41 CN3 41
    EPH -29 ENH 29
    EP0 -34 EN0 34
    EP1 -39 EN1 39
    EP2 -44 EN2 44
    EP3 -48 EN3 48

    DONE -23
    DONER -22
    T0 -19
    T0R -18
    T1 -16
    DONEB -15
    T1R -14
    T0B -13
    T1B -10
    T4R -8
    T2B 10
    T3B 13
    T2 15
    T2R 16
    T3 18
    T3R 19
    T4 21
    T4B 27
}

# metal3 tracks of each channel, listed outward from the row
set tracks(quad_a.gate) {INP INN VSS CLK}
set tracks(quad_a.drain) {{XP XN} VSS TAIL}
set tracks(quad_b.gate) {{INP INN CLK} VSS}
set tracks(quad_b.drain) {XP XN VSS TAIL}
set tracks(cross_n.gate) {OUTP OUTN VSS}
set tracks(cross_n.drain) {{XP XN} {OUTP OUTN} VSS}
set tracks(cross_p.gate) {OUTN OUTP CLK}
set tracks(cross_p.drain) {{XP XN} {OUTP OUTN} VDD}
set tracks(caps.gate) {{OUTP OUTN} VSS}
set tracks(caps.drain) {{CPH CNH} {CP0 CN0} {CP1 CN1} {CP2 CN2} {CP3 CN3} VSS}
set tracks(logic_n.gate) {
    {OUTP FIREX ABOVEX FIREB ABOVEB EPH ENH EP0 EN0 EP1 EN1 EP2 EN2 EP3 EN3 DONE T0 T1 T2 T3 T4}
    {OUTN T4R T4B}
    BELOW
    BELOWN
    {OUTNB OUTPB}
    T3B
    T2B
    T1B
    T0B
    DONEB
}
set tracks(logic_n.drain) {
    {BELOW BELOWN FIREB ABOVEB CPH CNH EP0 EN0 EP1 EN1 EP2 EN2 EP3 EN3 T0R T1R T3B}
    {NS NR FIREX ABOVEX FIRE ABOVE EPH ENH CP2 CN2 DONEB T2R T3R}
    {OUTNB CP0 CN0 CP3 CN3 DONER T0B T2B}
    {OUTPB CP1 CN1 T1B}
    VSS
    T4R
    T4B
}
set tracks(logic_p.gate) {
    {OUTN FIREB ABOVEB EPH ENH EP0 EN0 EP1 EN1 EP2 EN2 EP3 EN3 DONE T0 T1 T2 T3 T4}
    {OUTP T4B}
    {BELOWN FIREX ABOVEX}
    {BELOW T4R}
    {OUTNB OUTPB}
    T3B
    T2B
    T1B
    T0B
    DONEB
}
set tracks(logic_p.drain) {
    {BELOW BELOWN FIREX ABOVEX FIREB ABOVEB CPH CNH EP0 EN0 EP1 EN1 EP2 EN2 EP3 EN3 T0R T1R T3B}
    {OUTPB FIRE ABOVE EPH ENH SP0 SN0 SP1 SN1 SP2 SN2 SP3 SN3 DONEB T2R T3R T4B}
    {OUTNB SPH SNH CP2 CN2 DONER T0B T2B}
    {FS AS CP0 CN0 CP3 CN3 T1B}
    {CP1 CN1 T4R}
    VDD
}

set report_nets {XP XN OUTP OUTN INP INN TAIL}

# Exit non-zero on any error, because Magic would otherwise wait at its prompt
if {[catch build_layout message]} {
    puts stderr "layout: $message"
    exit 1
}
quit -noprompt
