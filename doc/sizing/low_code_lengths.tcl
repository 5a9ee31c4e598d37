# stage 1's low-code ratio at fs, 85 C, 1.0 V for each load length in the
# tables, the committed sizes otherwise; run from the project's root after
# make tables
lappend auto_path lib
package require bitsiz

set sizes [::bitsiz::cells::read_sizes designs/zcd/sizes.tcl]
set corner {process fs temp 85 vdd 1.0}
set dac [::bitsiz::zcd::dac_current $sizes $corner 100e-9]
set code1 [expr {[dict get $dac current] / [dict get $dac units]}]
foreach length [dict get $::bitsiz::gmid::lengths pfet_01v8_lvt] {
    if {$length < 0.5} {
        continue
    }
    dict set sizes zcd_stage1 load l_um $length
    puts [format "loads %.1f um: %.3f" $length [::bitsiz::zcd::low_code_ratio $sizes zcd_stage1 $corner $code1 0.65]]
}
