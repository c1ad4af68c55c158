# distil package index
package ifneeded distil 0.1 [list source [file join $dir distil.tcl]]
