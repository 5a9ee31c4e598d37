package ifneeded bitsiz 0.1 [list source [file join $dir bitsiz.tcl]]
package ifneeded bitsiz::layout 0.1 [list source [file join $dir layout.tcl]]
