source layout/draw.tcl
load rdcm_p

# DEVICE HELPERS
# Generator cells are drawn about their origin with FIXED_BBOX on the guard ring centre line;
# device places the cell with its origin at (x, y) and keeps its sizes for the wiring below.
proc device {name type x y args} {
    global geometry
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    lassign [cellname list property [instance list celldef $name] FIXED_BBOX] x1 y1 x2 y2
    select cell $name
    move w [um [expr {($x2 - $x1) * 0.0025}]]
    move s [um [expr {($y2 - $y1) * 0.0025}]]
    if {[string match cap* $type]} {
        return
    }
    set gate [expr {[string match n* $type] ? 0.275 : 0.32}]
    set geometry($name) [list $x $y [dict get $args l] [dict get $args w] \
        $gate [expr {($x2 - $x1) * 0.0025}] [expr {($y2 - $y1) * 0.0025}]]
}

proc field {name index} {
    global geometry
    return [lindex $geometry($name) $index]
}

# Source/drain strip centres
proc strip {name side} {
    set pitch [expr {[field $name 2] / 2.0 + 0.145}]
    if {$side eq "left"} {
        return [expr {[field $name 0] - $pitch}]
    }
    return [expr {[field $name 0] + $pitch}]
}

proc gate_y {name side} {
    set offset [expr {[field $name 3] / 2.0 + [field $name 4]}]
    if {$side eq "bottom"} {
        return [expr {[field $name 1] - $offset}]
    }
    return [expr {[field $name 1] + $offset}]
}

proc ring {name side} {
    switch $side {
        left { return [expr {[field $name 0] - [field $name 5]}] }
        right { return [expr {[field $name 0] + [field $name 5]}] }
        bottom { return [expr {[field $name 1] - [field $name 6]}] }
        top { return [expr {[field $name 1] + [field $name 6]}] }
    }
}

# Wires leave a strip past the gate contacts, 0.14 um clear of them
proc edge {name side} {
    set l [field $name 2]
    set clear [expr {max($l / 2.0 - 0.02, 0.145) + 0.27}]
    if {$side eq "left"} {
        return [expr {[field $name 0] - $clear}]
    }
    return [expr {[field $name 0] + $clear}]
}

# A 0.15 or 0.35 um gate contact left unwired is below the met1 least area
proc pad {name side} {
    set half [expr {max([field $name 2] / 2.0 - 0.02, 0.145)}]
    set y [gate_y $name $side]
    set grow [expr {$side eq "top" ? 0.235 : -0.235}]
    rect metal1 [expr {[field $name 0] - $half}] $y [expr {[field $name 0] + $half}] [expr {$y + $grow}]
}

# Strip ends, for wires that leave a device upwards or downwards
proc strip_top {name} { return [expr {[field $name 1] + [field $name 3] / 2.0}] }
proc strip_bottom {name} { return [expr {[field $name 1] - [field $name 3] / 2.0}] }

# VIA1 AND RING CONTACT
# draw.tcl pads every via1 to 0.44 um, too wide between the strips of a 0.15 um device, so
# the narrow wiring here uses its own 0.26 um via1 and a bare mcon on the 0.17 um guard rings.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc tie {x y {along v}} {
    if {$along eq "v"} {
        rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    } else {
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    }
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc vline {x y1 y2} { wire metal1 0.26 $x $y1 $x $y2 }
proc hjump {x1 x2 y} { wire metal1 0.23 $x1 $y $x2 $y }
proc track {x1 x2 y} { wire metal2 0.26 $x1 $y $x2 $y }
proc stub {x y1 y2} { wire metal2 0.26 $x $y1 $x $y2 }

# Gate contact through a via1 just below the bottom gate pad
proc gate_via {name} {
    set y [expr {[gate_y $name bottom] - 0.115}]
    via1 [field $name 0] $y
    return $y
}

proc C {name} { return [field $name 0] }
proc L {name} { return [strip $name left] }
proc R {name} { return [strip $name right] }

# One row of devices, left to right: "gap" parts an nfet ring from a pfet well, "space" parts
# two rings of one type but of different heights, which may not share a side, and "well" parts
# two pfet wells on different nets.
proc place_row {x level align items} {
    foreach item $items {
        if {$item eq "gap"} {
            set x [expr {$x + 0.6}]
            continue
        }
        if {$item eq "space"} {
            set x [expr {$x + 0.45}]
            continue
        }
        if {$item eq "well"} {
            set x [expr {$x + 1.8}]
            continue
        }
        lassign $item name type params
        set half [expr {[dict get $params l] / 2.0 + 0.715}]
        set margin [expr {[string match n* $type] ? 0.785 : 0.83}]
        set y [expr {$align eq "centre" ? $level : $level + [dict get $params w] / 2.0 + $margin}]
        device $name $type [expr {$x + $half}] $y {*}$params
        set x [expr {$x + 2 * $half}]
    }
    return $x
}

# Ring bridge on li between two spaced rings of one net
proc bridge {x1 x2 y} { rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}] }

# LEVELS
set row 6.6
set rail 4.95
array set bus {cal_p_b 1.3 cal_p 1.9 ref_b 1.3 ref 1.9 xfer 2.5 xfer_b 3.1 up_b 3.7 up 4.3}
set t0 7.75     ;# go
set t1 8.3      ;# VDDA
set t2 8.9      ;# IREF, vg
set t3 9.5      ;# mg, gd, xr
set t4 10.1     ;# gi, gx
set t5 10.7     ;# XNODE
set lower 11.2
set u1 15.3     ;# md
set u2 15.9     ;# VDDA, tail
set u3 16.5     ;# mg, VSS
set u4 17.1     ;# sf
set upper 17.6

# HOLD AND STEERING SWITCHES
set sw {l 0.5 w 0.42 guard 1}
set sn {l 0.15 w 0.42 guard 1}
set wide [dict replace $sn w 0.84]
place_row 0.3 $row centre [list \
    [list XDN nfet_01v8 $sn] space [list XSN nfet_01v8 $wide] gap \
    [list XSP pfet_01v8 $wide] space [list XDP pfet_01v8 $sn] gap \
    [list XRSN nfet_01v8_lvt $wide] gap \
    [list XRSP pfet_01v8 [dict replace $sw w 0.84]] space \
    [list XGIU pfet_01v8 $sw] [list XGIP pfet_01v8 $sw] gap \
    [list XGIN nfet_01v8_lvt $sn] [list XGXN nfet_01v8_lvt $sn] gap \
    [list XGXP pfet_01v8 $sw] [list XGXU pfet_01v8 $sw] \
    [list XGDU1 pfet_01v8 $sw] [list XGDU2 pfet_01v8 $sw] [list XGDU3 pfet_01v8 $sw] \
    [list XGDP3 pfet_01v8 $sw] [list XGDP2 pfet_01v8 $sw] [list XGDP1 pfet_01v8 $sw] gap \
    [list XGDN1 nfet_01v8_lvt $sn] [list XGDN2 nfet_01v8_lvt $sn] [list XGDN3 nfet_01v8_lvt $sn] \
    [list XXN1 nfet_01v8_lvt $sn] [list XXN2 nfet_01v8_lvt $sn] [list XXN3 nfet_01v8_lvt $sn] \
    [list XGON nfet_01v8_lvt $sn] gap \
    [list XGOP pfet_01v8 $sw] [list XGOU pfet_01v8 $sw]]

# At l = 3.15 XKO no longer fits the row, so it sits under the up_b bus that drives its gate.
device XKO nfet_01v8_lvt 50.2 1.6 l 3.15 w 1.45 guard 1

# XKX sits left of XKO, its top gate contact just under the end of the xfer_b bus.
device XKX nfet_01v8_lvt 45.17 2.2 l 3.15 w 0.7 guard 1

# OUT cascode in the inner bottom corner
device XCO pfet_01v8_lvt 57.9 2.0 l 1.4 w 1.68 guard 1

# CASCODES, MEMORY AND AMPLIFIER
# XRI, a copy of XMM, and the shorted dummy XMMD flank the memory transistor.
set amp {l 0.5 guard 1}
place_row 3.135 $lower bottom [list \
    [list XCI pfet_01v8_lvt {l 0.35 w 4 guard 1}] space \
    [list XRI pfet_01v8_lvt {l 4 w 2 guard 1}] \
    [list XMM pfet_01v8_lvt {l 4 w 2 guard 1}] \
    [list XMMD pfet_01v8_lvt {l 4 w 2 guard 1}] space \
    [list XA6 pfet_01v8_lvt [dict replace $amp w 2.52]] [list XA4 pfet_01v8_lvt [dict replace $amp w 2.52]] gap \
    [list XA2 nfet_01v8_lvt [dict replace $amp w 1.68]] [list XA1 nfet_01v8_lvt [dict replace $amp w 1.68]] gap \
    [list XA3 pfet_01v8_lvt [dict replace $amp w 2.52]] [list XA5 pfet_01v8_lvt [dict replace $amp w 2.52]] gap \
    [list XA7 nfet_01v8_lvt [dict replace $amp w 1.68]] [list XA8 nfet_01v8_lvt [dict replace $amp w 1.68]]]
place_row [expr {[edge XGDN3 right] - 1.415}] $lower bottom [list \
    [list XCD pfet_01v8_lvt {l 1.4 w 1.68 guard 1}] gap \
    [list XRX nfet_01v8_lvt {l 4 w 0.42 guard 1}] gap \
    [list XCX pfet_01v8_lvt {l 1.4 w 1.68 guard 1}]]

# BIAS
place_row 13.0 $upper bottom [list \
    [list XBM pfet_01v8_lvt {l 8 w 0.42 guard 1}] well \
    [list XBF pfet_01v8_lvt {l 2 w 4 guard 1}] gap \
    [list XBN nfet_01v8_lvt {l 2 w 0.5 guard 1}] space \
    [list XAT nfet_01v8_lvt {l 2 w 2 guard 1}]]

# CAPACITORS
# XCH's bottom plate (VDDA) lies under its top plate, so no wire below sees mg. XCC shares the
# VDDA bottom plate metal, as a foreign met3 edge must stay 1.34 um from a MIM, and ends 0.4 um
# inside the strip to keep clear of the DAC's VSS plate from x = 16.
device XCH cap_mim_m3_1 5.19 16.625 w 9.85 l 9.85
device XCC cap_mim_m3_1 12.94 12.9 w 2 l 2
rect metal3 11.7 11.7 12.2 14.1

# SWITCH ROW JUMPERS
foreach {left right} {
    XDN XSN  XSN XSP  XSP XDP  XRSN XRSP  XGIU XGIP  XGIP XGIN  XGXN XGXP  XGXP XGXU
    XGXU XGDU1  XGDU1 XGDU2  XGDU2 XGDU3  XGDU3 XGDP3  XGDP3 XGDP2  XGDP2 XGDP1  XGDP1 XGDN1
    XGDN1 XGDN2  XGDN2 XGDN3  XXN1 XXN2  XXN2 XXN3  XGOP XGOU
} {
    hjump [R $left] [L $right] $row
}
foreach {left right} {XDN XSN  XRSP XGIU} {
    bridge [ring $left right] [ring $right left] $row
}
foreach name {XDN XSN XSP XDP XRSN XGIN XGXN XGDN1 XGDN2 XGDN3 XXN1 XXN2 XXN3 XGON} {
    pad $name top
}

# SWITCH ROW RISERS INTO THE CHANNEL
proc rise {x y track} {
    vline $x $y $track
    via1 $x $track
}
foreach {name side track} {
    XDN right t3  XDP left t3  XDP right t3  XRSN left t2  XRSP right t2  XGIU left t1
    XGIP left t4  XGIP right t2  XGIN right t4  XGXN left t4  XGXN right t2
    XGDU2 left t3  XGDU3 right t3  XGDP1 right t2  XXN1 left t3  XGON left t2  XGON right t0
    XGOP left t2  XGOU left t0  XGOU right t1  XGXU left t4
} {
    rise [edge $name $side] $row [set $track]
}

# PFET WELL TIES TO VDDA
set y [expr {$row + 0.6}]
set x [expr {([ring XSP right] + [ring XDP left]) / 2.0}]
bridge [ring XSP right] [ring XDP left] $y
tie $x $y h
rise $x $y $t1
tie [ring XGIU left] $row
hjump [ring XGIU left] [L XGIU] $row
foreach name {XGXU XGDU2} {
    tie [ring $name right] $row
    rise [ring $name right] $row $t1
}
tie [ring XGOU right] $row
hjump [R XGOU] [ring XGOU right] $row

# NFET RING TIES TO THE VSS RAIL
wire metal1 0.4 0.3 $rail 48.6 $rail
foreach name {XDN XRSN XGIN XGDN1} {
    set x [expr {[C $name] - 0.55}]
    set y [ring $name bottom]
    tie $x $y h
    wire metal1 0.29 $x $rail $x $y
}

# CONTROL BUSES AND GATES
# Each control pin sits under one gate of its line, so pin, riser and gate stub are one straight met2 line.
set gates {
    cal_p_b {XDN XSP} cal_p {XSN XDP}
    ref_b {XRSN XGIP XGDU1 XGDN1 XXN1} ref {XRSP XGIU XGIN XGDP1}
    xfer {XGXN XGXU XGDP2} xfer_b {XGXP XGDU2 XGDN2 XXN2}
    up_b {XGDU3 XGDN3 XXN3 XGOP} up {XGDP3 XGON XGOU}
}
set pins {cal_p_b XDN cal_p XSN ref_b XRSN ref XRSP xfer XGXN xfer_b XGXP up_b XGDU3 up XGDP3}
foreach {line names} $gates {
    set y $bus($line)
    set xs {}
    foreach name $names {
        set x [C $name]
        lappend xs $x
        stub $x $y [gate_via $name]
        via1 $x $y
    }
    wire metal1 0.3 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
    set x [C [dict get $pins $line]]
    stub $x 0.13 $y
    rect metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.9
    pin $line metal2 $x 0.5
}

# The hold lines run as a pair over one span, the same distance from mg.
wire metal1 0.3 [C XDN] $bus(cal_p_b) [C XDP] $bus(cal_p_b)
wire metal1 0.3 [C XDN] $bus(cal_p) [C XDP] $bus(cal_p)

# SUPPLY AND IREF PINS
set iref [edge XCI right]
stub $iref 0.13 $row
via1 $iref $row
rect metal2 [expr {$iref - 0.2}] 0 [expr {$iref + 0.2}] 0.9
pin IREF metal2 $iref 0.5

set vss [expr {([ring XSP right] + [ring XDP left]) / 2.0}]
rect metal2 [expr {$vss - 0.25}] 0 [expr {$vss + 0.25}] $rail
vias metal1 metal2 $vss $rail
rect metal2 [expr {$vss - 0.6}] 0 [expr {$vss + 0.6}] 0.9
pin VSS metal2 $vss 0.5

set vdda [expr {([ring XGIP right] + [ring XGIN left]) / 2.0}]
rect metal2 [expr {$vdda - 0.2}] 0 [expr {$vdda + 0.2}] $t1
rect metal2 [expr {$vdda - 0.6}] 0 [expr {$vdda + 0.6}] 0.9
pin VDDA metal2 $vdda 0.5

# KICK COMPENSATION
# vg leaves XKO on met2 to the right and rises to T2 2 um clear of XGOU's up stub.
set kick 54.45
set y [field XKO 1]
via1 [L XKO] $y
via1 [R XKO] $y
track [L XKO] $kick $y
via1 $kick $y
vline $kick $y $t2
via1 $kick $t2
vline 49.5 [gate_y XKO top] $bus(up_b)

# Ring to the VSS rail on met2, under the up and up_b buses
set x 48.4
set y [ring XKO top]
tie $x $y h
via1 $x $y
stub $x $y $rail
via1 $x $rail

# XKX: both strips joined on met1 across its channel, vg on met2 to XKO's drain, ring bridged to XKO's
set y [field XKX 1]
wire metal1 0.3 [C XXN2] $bus(xfer_b) [C XKX] $bus(xfer_b)
rect metal1 [expr {[C XKX] - 1.555}] [gate_y XKX top] [expr {[C XKX] + 1.555}] $bus(xfer_b)
hjump [L XKX] [R XKX] $y
via1 [R XKX] $y
track [R XKX] [L XKO] $y
stub [L XKO] [field XKO 1] $y
bridge [ring XKX right] [ring XKO left] 2.0

# LOWER CHANNEL
proc span {y args} {
    track [expr {[tcl::mathfunc::min {*}$args] - 0.03}] [expr {[tcl::mathfunc::max {*}$args] + 0.03}] $y
}

# IREF, XCI and XRI
vline $iref $row [expr {[strip_bottom XCI] + 0.3}]
via1 $iref $t2
span $t2 $iref [edge XRSN left] [edge XRSP right]
vline [C XCI] $t4 [gate_y XCI bottom]
via1 [C XCI] $t4
pad XCI top
rise [edge XCI left] [field XCI 1] $u1
set x [expr {[C XRI] + 0.5}]
vline $x $t2 [gate_y XRI bottom]
via1 $x $t2
vline [edge XRI right] $row [field XRI 1]

# Memory transistor
set x [expr {[C XMM] - 1.06}]
vline $x $t3 [gate_y XMM bottom]
via1 $x $t3
rise [edge XMM right] [expr {[strip_top XMM] - 0.3}] $u1
rise [expr {[C XMM] + 1.0}] [gate_y XMM top] $u3
span $t3 [edge XDN left] [expr {[C XMM] - 1.06}]

# Dummy: every terminal on the VDDA ring
set y [field XMMD 1]
tie [ring XMMD left] $y
hjump [ring XMMD left] [L XMMD] $y
tie [ring XMMD right] $y
hjump [R XMMD] [ring XMMD right] $y
set gy [gate_y XMMD bottom]
rect metal1 [expr {[L XMMD] - 0.115}] [expr {$gy - 0.115}] [expr {[C XMMD] - 1.8}] [strip_bottom XMMD]
bridge [ring XMMD right] [ring XA6 left] [field XA6 1]

# Amplifier
set jy 12.45
foreach {left right} {XA6 XA4  XA4 XA2  XA2 XA1  XA1 XA3  XA3 XA5  XA5 XA7  XA7 XA8} {
    hjump [R $left] [L $right] $jy
}
# XA4's VDDA leaves from its strip, clear of the gx riser below
tie [ring XA6 right] $jy
tie [ring XA3 right] $jy
foreach x [list [edge XA4 left] [ring XA3 right]] {
    vline $x $t1 $jy
    via1 $x $t1
}
# Gate bars: XA4 and XA6 on a2, XA3 and XA5 on a1, XA7 and XA8 on a5
foreach {first second diode side} {XA6 XA4 XA4 right  XA3 XA5 XA3 left  XA7 XA8 XA7 left} {
    set gy [gate_y $first top]
    set x [strip $diode $side]
    set x1 [tcl::mathfunc::min $x [expr {[C $first] - 0.23}]]
    set x2 [tcl::mathfunc::max $x [expr {[C $second] + 0.23}]]
    rect metal1 [expr {$x1 - 0.115}] [expr {$gy - 0.115}] [expr {$x2 + 0.115}] [expr {$gy + 0.115}]
    rect metal1 [expr {$x - 0.115}] [strip_top $diode] [expr {$x + 0.115}] $gy
}
foreach {name side} {XA6 left XA8 right} {
    set x [edge $name $side]
    vline $x $t2 [field $name 1]
    via1 $x $t2
}
vline [C XA1] [gate_y XA1 top] $u1
via1 [C XA1] $u1
vline [C XA2] [gate_y XA2 top] $u4
via1 [C XA2] $u4
set x [ring XA2 right]
rise $x $jy $u2

# Amplifier VSS: a trunk to the rail from XA7 and XA8, and the upper VSS track
set x [ring XA7 right]
tie $x 11.75
vline $x 7.6 11.75
via1 $x 7.6
stub $x $rail 7.6
via1 $x $rail
foreach name {XA1 XA8} {
    set x [expr {[C $name] + 0.7}]
    tie $x [ring $name top] h
    rise $x [ring $name top] $u3
}

# Steered cascodes: gates from below, sources up to md, drains down
set x [edge XGDN3 right]
vline $x $row [gate_y XCD bottom]
via1 $x $t3
span $t3 [edge XGDU2 left] $x
rise [edge XCD left] [field XCD 1] $u1
set x [edge XCD right]
vline $x $t3 [field XCD 1]
via1 $x $t3
set x [expr {[C XCD] - 0.75}]
tie $x [ring XCD bottom] h
vline $x $t1 [ring XCD bottom]
via1 $x $t1

vline [C XCX] $t4 [gate_y XCX bottom]
via1 [C XCX] $t4
rise [edge XCX left] [field XCX 1] $u1
set x [edge XCX right]
vline $x $t5 [field XCX 1]
via1 $x $t5
set y [expr {[ring XCX bottom] + 0.4}]
set x [expr {[ring XCX right] + 0.4}]
tie [ring XCX right] $y
hjump [ring XCX right] $x $y
vline $x $t1 $y
via1 $x $t1

# XNODE parking replica: gate straight up from XXN3, drain down to xr
set x [edge XXN3 right]
vline $x $row [gate_y XRX bottom]
via1 $x $t5
set x [edge XRX left]
vline $x $t3 [field XRX 1]
via1 $x $t3
span $t3 [edge XCD right] [edge XXN1 left] $x
tie [ring XRX right] [field XRX 1]
hjump [R XRX] [ring XRX right] [field XRX 1]
set x [ring XXN2 right]
stub $x $rail 7.6
via1 $x $rail
via1 $x 7.6
vline $x 7.6 [ring XRX bottom]
tie $x [ring XRX bottom] h

# Remaining channel tracks
span $t1 0.5 58.2
span $t2 13.4 $kick
span $t4 [C XCI] [edge XGIN right]
span $t4 [edge XGXN left] [C XCX]
span $t5 [edge XXN3 right] 59.0

# OUT CORNER
# go runs on T0 under the VDDA track, clear of vg on T2, and reaches XCO's bottom gate contact,
# so md leaves its source straight up.
span $t0 [edge XGON right] 56.1
vline 56.1 [gate_y XCO bottom] $t0
via1 56.1 $t0
hjump 56.1 [C XCO] [gate_y XCO bottom]
rise [edge XCO left] [field XCO 1] $u1
tie 58.2 [ring XCO top] h
vline 58.2 [ring XCO top] $t1
via1 58.2 $t1
via1 [R XCO] 2.0
rect metal2 [R XCO] 1.85 60.0 2.15
pin OUT metal2 59.8 2.0

vline 59.0 8.0 $t5
via1 59.0 $t5
via1 59.0 8.0
rect metal2 59.0 7.85 60.0 8.15
pin XNODE metal2 59.8 8.0

# BIAS ROW
set y [field XBM 1]
vline [C XBM] $u3 [gate_y XBM bottom]
via1 [C XBM] $u3
hjump [R XBM] [L XBF] $y
tie [ring XBF left] $y

set x [expr {[C XBF] + 0.5}]
vline $x $u3 [gate_y XBF bottom]
via1 $x $u3
set x [edge XBF left]
vline $x $u4 [expr {[strip_bottom XBF] + 0.3}]
via1 $x $u4

# nb: XBF drain to the XBN diode, and the XBN/XAT gate bar
hjump [R XBF] [L XBN] [field XBN 1]
set gy [gate_y XBN bottom]
rect metal1 [expr {[L XBN] - 0.115}] [expr {$gy - 0.115}] [expr {[L XBN] + 0.27}] [strip_bottom XBN]
rect metal1 [expr {[C XBN] - 0.98}] [expr {$gy - 0.115}] [expr {[C XAT] + 0.98}] [expr {$gy + 0.115}]

set y [field XBN 1]
hjump [R XBN] [L XAT] $y
tie [ring XBN right] $y
bridge [ring XBN right] [ring XAT left] $y
set x [expr {[C XBN] - 1.6}]
tie $x [ring XBN bottom] h
rise $x [ring XBN bottom] $u3
set x [edge XAT right]
vline $x $u2 [field XAT 1]
via1 $x $u2

# UPPER CHANNEL TRACKS
span $u1 [edge XCI left] 57.3
span $u2 [edge XRI left] [edge XBM left]
span $u2 [ring XA2 right] [edge XAT right]
span $u3 [expr {[C XMM] + 1.0}] [expr {[C XBF] + 0.5}]
span $u3 [expr {[C XBN] - 1.6}] [expr {[C XA8] + 0.7}]
span $u4 [edge XBF left] [C XA2]

# HOLD CAPACITOR: mg joins the top plate from T3 at the left edge
set x [edge XDN left]
rise $x $row $t3
vias metal2 metal4 $x $t3
rect metal4 [expr {$x - 0.35}] [expr {$t3 - 0.35}] [expr {$x + 0.35}] 12.0
vias metal2 metal3 11.5 $u2

# COMPENSATION CAPACITOR: vg from T2
vias metal2 metal4 13.4 $t2
rect metal4 13.05 [expr {$t2 - 0.35}] 13.745 12.2

# POWER-DOWN
# The switches sit above the bias row and under the DAC array. Each switched net rises on met1 to
# its switch; en, en_b and a VDDA line run across the top to both blocks and on to N.
set pd_en 29.4
set pd_en_b 30.0
set pd_vdda 30.6
track 0.3 60.0 $pd_en
track 0.3 60.0 $pd_en_b
track 0.3 60.0 $pd_vdda
pin en metal2 0.5 $pd_en
pin en_b metal2 0.5 $pd_en_b

# Source switches of XRI and XMM, one above each
set pd {l 0.5 w 2 guard 1}
device XPR pfet_01v8 [expr {[edge XRI left] + 0.5}] 25.43 {*}$pd
device XPM pfet_01v8 [expr {[edge XMM left] + 0.5}] 25.43 {*}$pd
foreach {name source} {XRI XPR  XMM XPM} {
    vline [edge $name left] [field $name 1] [field $source 1]
}
foreach name {XPR XPM} {
    set y [field $name 1]
    tie [ring $name right] $y
    hjump [R $name] [ring $name right] $y
    vline [C $name] [gate_y $name top] $pd_en_b
    via1 [C $name] $pd_en_b
    vline [edge $name right] $y $pd_vdda
    via1 [edge $name right] $pd_vdda
}

# u2 takes VDDA from T1 beside XRI and passes it up through XPR's source
vline 5.14 $t1 $u2
via1 5.14 $t1
via1 5.14 $u2
track 5.14 5.83 $u2
vline [edge XPR right] $u2 [field XPR 1]
via1 [edge XPR right] $u2

# XBM's source joins XMM's on ms, and its ring takes VDDA from u2
set y [field XBM 1]
hjump [edge XMM left] [L XBM] $y
tie [ring XBM left] 18.0
vline [ring XBM left] $u2 18.0
via1 [ring XBM left] $u2

# Tail and second-stage switches: nb on met2 from XBN, as through a via over the a5 gate bar
set pd_n {l 0.5 w 0.84 guard 1}
set x [expr {[ring XA7 right] - 2.395}]
place_row $x 23.5 bottom [list [list XPN nfet_01v8 $pd_n] [list XPS nfet_01v8 $pd_n]]
set y [field XPS 1]
foreach name {XPN XPS} {
    set line [dict get [list XPN $pd_en_b XPS $pd_en] $name]
    vline [C $name] [gate_y $name top] $line
    via1 [C $name] $line
}

set x [edge XBN left]
vline $x [field XBN 1] 23.0
via1 $x 23.0
track $x [edge XPN left] 23.0
via1 [edge XPN left] 23.0
vline [edge XPN left] 23.0 $y

set x [ring XA7 right]
set top [expr {[gate_y XA7 top] + 0.6}]
via1 $x $jy
stub $x $jy $top
via1 $x $top
vline $x $top $y

# VSS of XPN and XPS from u3
set x [expr {[C XA8] + 0.7}]
vline $x $u3 $y
hjump [R XPS] $x $y
tie [ring XPS right] $y
tie [ring XPN right] $y
hjump [R XPN] [ring XPN right] $y

# vg pull-up above the kick compensation's vg riser
set x $kick
device XPV pfet_01v8 [expr {$x + 0.5}] 24.54 l 0.5 w 0.42 guard 1
vline $x $t2 [field XPV 1]
set y [field XPV 1]
tie [ring XPV right] $y
hjump [R XPV] [ring XPV right] $y
vline [edge XPV right] $y $pd_vdda
via1 [edge XPV right] $pd_vdda
vline [C XPV] [gate_y XPV top] $pd_en
via1 [C XPV] $pd_en

select top cell
