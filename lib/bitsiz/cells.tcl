namespace eval ::bitsiz::cells {
    variable models {nfet_01v8_lvt pfet_01v8_lvt nfet_01v8 pfet_01v8}

    # the finger widths the layout may draw, each with its own gm/ID table,
    # because the kit's models are binned by width
    variable finger_widths {1 5 7}

    # capacitors, which a netlist row names by its two plates; a MIM's plate
    # under 1.38 um holds no contact to its top plate
    variable capacitors {cap_mim_m3_2}
    variable plate_min_um 1.38

    variable ports {
        zcd_stage1 {
            VDD inout VSS inout INP input INN input
            OUTP output OUTN output VCM input BIAS input
        }
        zcd_latch {
            VDD inout VSS inout INP input INN input
            RST input OUT output BIAS input
        }
        zcd_bias {
            VDD inout VSS inout IREF input
            B0 input B1 input B2 input B3 input B4 input B5 input BIAS output
        }
    }

    # stages 2 and 3 are scaled copies of stage 1's circuit, sized but not
    # drawn yet, so they have no views
    variable copies {zcd_stage2 zcd_stage1 zcd_stage3 zcd_stage1}

    # cells whose sizes come from their own design pages and stay apart from the sizer's
    variable designed {zcd_latch zcd_bias}

    # instance, role, drain, gate, source, bulk; a capacitor's row holds its
    # top plate, its bottom plate and two dashes
    variable netlists {
        zcd_stage1 {
            M1  pair       OUTN INP  TAIL  VSS
            M2  pair       OUTP INN  TAIL  VSS
            M3  tail       TAIL BIAS VSS   VSS
            M4  load       OUTN VP   VDD   VDD
            M5  load       OUTP VP   VDD   VDD
            M6  cmfb_load  VP   VP   VDD   VDD
            M7  cmfb_sense VDD  OUTP CTAIL VSS
            M8  cmfb_sense VDD  OUTN CTAIL VSS
            M9  cmfb_ref   VP   VCM  CTAIL VSS
            M10 cmfb_tail  CTAIL BIAS VSS  VSS
            C1  cmfb_comp  VP   CTAIL -    -
        }
        zcd_latch {
            M1  pair         X    INP  T    VSS
            M2  pair         A    INN  T    VSS
            M3  mirror       X    A    VDD  VDD
            M4  mirror       A    A    VDD  VDD
            M5  tail         T    BIAS T1   VSS
            M6  tail         T1   BIAS T2   VSS
            M7  tail         T2   BIAS N    VSS
            M8  enable       N    EN   VSS  VSS
            M9  sense_switch S    RST  VDD  VDD
            M10 sense        Y    X    S    VDD
            M11 limit        N    BIAS L1   VSS
            M12 limit        L1   BIAS L2   VSS
            M13 limit        L2   BIAS Y    VSS
            M14 hold         Y    EN   VDD  VDD
            M15 clear        Y    RST  VSS  VSS
            M16 logic_p      P1   Y    VDD  VDD
            M17 logic_p      QB   Q    P1   VDD
            M18 logic_n      QB   Y    VSS  VSS
            M19 logic_n      QB   Q    VSS  VSS
            M20 logic_p      P2   RST  VDD  VDD
            M21 logic_p      Q    QB   P2   VDD
            M22 logic_n      Q    RST  VSS  VSS
            M23 logic_n      Q    QB   VSS  VSS
            M24 logic_p      EN   Q    VDD  VDD
            M25 logic_n      EN   Q    VSS  VSS
            M26 logic_p      OUT  EN   VDD  VDD
            M27 logic_n      OUT  EN   VSS  VSS
            M28 replica      C    VDD  VDD  VDD
            M29 replica_diode C   C    VSS  VSS
            M30 set_sink     Y    C    N    VSS
            M31 tail_sink    T    C    N    VSS
        }
        zcd_bias {
            M1  reference  IREF IREF VDD  VDD
            M2  branch0    D0   IREF VDD  VDD
            M3  branch1    D1   IREF VDD  VDD
            M4  branch2    D2   IREF VDD  VDD
            M5  branch3    D3   IREF VDD  VDD
            M6  branch4    D4   IREF VDD  VDD
            M7  branch5    D5   IREF VDD  VDD
            M8  switch0    E0   N0   D0   VDD
            M9  switch0    BIAS N0   E0   VDD
            M10 shunt      E0   N0   B0   VSS
            M11 switch1    E1   N1   D1   VDD
            M12 switch1    BIAS N1   E1   VDD
            M13 shunt      E1   N1   B1   VSS
            M14 switch2    E2   N2   D2   VDD
            M15 switch2    BIAS N2   E2   VDD
            M16 shunt      E2   N2   B2   VSS
            M17 switch3    E3   N3   D3   VDD
            M18 switch3    BIAS N3   E3   VDD
            M19 shunt      E3   N3   B3   VSS
            M20 switch4    E4   N4   D4   VDD
            M21 switch4    BIAS N4   E4   VDD
            M22 shunt      E4   N4   B4   VSS
            M23 switch5    E5   N5   D5   VDD
            M24 switch5    BIAS N5   E5   VDD
            M25 shunt      E5   N5   B5   VSS
            M26 inverter_p N0   B0   VDD  VDD
            M27 inverter_n N0   B0   VSS  VSS
            M28 inverter_p N1   B1   VDD  VDD
            M29 inverter_n N1   B1   VSS  VSS
            M30 inverter_p N2   B2   VDD  VDD
            M31 inverter_n N2   B2   VSS  VSS
            M32 inverter_p N3   B3   VDD  VDD
            M33 inverter_n N3   B3   VSS  VSS
            M34 inverter_p N4   B4   VDD  VDD
            M35 inverter_n N4   B4   VSS  VSS
            M36 inverter_p N5   B5   VDD  VDD
            M37 inverter_n N5   B5   VSS  VSS
            M38 diode      BIAS BIAS VSS  VSS
        }
    }
}

# one designed cell's sizes from its own file, sizes/CELL.tcl
proc ::bitsiz::cells::own_sizes {cell folder} {
    if {$folder eq ""} {
        set folder [file join $::bitsiz::root sizes]
    }
    set own [::bitsiz::data::read_dict [file join $folder $cell.tcl]]
    if {[dict keys $own] ne [list $cell]} {
        error "[file join $folder $cell.tcl] must hold $cell alone, not [dict keys $own]"
    }
    dict get $own $cell
}

# A sizes file with the designed cells filled in from their own files
# where it does not hold them.
proc ::bitsiz::cells::read_sizes {path {folder ""}} {
    variable designed
    set sizes [::bitsiz::data::read_dict $path]
    foreach cell $designed {
        if {![dict exists $sizes $cell]} {
            dict set sizes $cell [own_sizes $cell $folder]
        }
    }
    return $sizes
}

# the designed cells alone, each from its own file
proc ::bitsiz::cells::designed_sizes {{folder ""}} {
    variable designed
    set sizes [dict create]
    foreach cell $designed {
        dict set sizes $cell [own_sizes $cell $folder]
    }
    return $sizes
}

proc ::bitsiz::cells::names {} {
    variable netlists
    return [dict keys $netlists]
}

proc ::bitsiz::cells::ports {cell} {
    variable ports
    if {![dict exists $ports $cell]} {
        error "unknown cell $cell"
    }
    return [dict get $ports $cell]
}

# Check one device entry of a sizes dict and return it with numbers normalised.
proc ::bitsiz::cells::device_size {cell role sizes} {
    variable models
    variable capacitors
    variable finger_widths
    variable plate_min_um
    if {![dict exists $sizes $cell $role]} {
        error "$cell: sizes have no device '$role'"
    }
    set entry [dict get $sizes $cell $role]
    if {[catch {dict size $entry}]} {
        error "$cell $role: entry is not a dict"
    }
    foreach key {model w_um l_um fingers} {
        if {![dict exists $entry $key]} {
            error "$cell $role: missing key '$key'"
        }
    }
    set model [dict get $entry model]
    if {$model ni $models && $model ni $capacitors} {
        error "$cell $role: model '$model' is not one of [concat $models $capacitors]"
    }
    foreach key {w_um l_um} {
        set value [dict get $entry $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "$cell $role: $key '$value' is not a positive number"
        }
    }
    set fingers [dict get $entry fingers]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "$cell $role: fingers '$fingers' is not a positive integer"
    }

    set w [dict get $entry w_um]
    set l [dict get $entry l_um]
    if {$model in $capacitors} {
        if {min($w, $l) < $plate_min_um} {
            error "$cell $role: a plate of $w by $l um is under the $plate_min_um um that holds a contact"
        }
        return [dict create model $model w_um $w l_um $l fingers $fingers]
    }
    if {[lsearch -real $finger_widths $w] < 0} {
        error "$cell $role: w_um $w is not one of the finger widths $finger_widths"
    }

    # the kit has no model below these lengths
    set lmin [expr {[string match pfet_01v8_lvt $model] ? 0.35 : 0.15}]
    if {$l < $lmin} {
        error "$cell $role: l_um $l is under the $lmin um minimum of $model"
    }
    return [dict create model $model w_um $w l_um $l fingers $fingers]
}

# Devices of a cell as a list of dicts: name role model d g s b w_um l_um
# fingers, or for a capacitor name role model top bottom w_um l_um fingers.
proc ::bitsiz::cells::devices {cell sizes} {
    variable netlists
    variable copies
    variable capacitors
    set circuit [expr {[dict exists $copies $cell] ? [dict get $copies $cell] : $cell}]
    if {![dict exists $netlists $circuit]} {
        error "unknown cell $cell"
    }
    set devices {}
    foreach {name role d g s b} [dict get $netlists $circuit] {
        set size [device_size $cell $role $sizes]
        if {[dict get $size model] in $capacitors} {
            lappend devices [dict merge [dict create name $name role $role top $d bottom $g] $size]
        } else {
            lappend devices [dict merge [dict create name $name role $role d $d g $g s $s b $b] $size]
        }
    }
    return $devices
}

# whether a device of devices is a capacitor
proc ::bitsiz::cells::capacitor {device} {
    variable capacitors
    expr {[dict get $device model] in $capacitors}
}

# A MIM capacitor's value in F, as the kit's model takes it: its area
# density times each side grown by the kit's edge bias (sw_cap_mim_ca and
# sw_cap_mim_dw in parameters_cap_nom.spice).
proc ::bitsiz::cells::mim_f {device} {
    expr {[dict get $device fingers] * 2e-15 * ([dict get $device w_um] + 0.15) * ([dict get $device l_um] + 0.15)}
}
